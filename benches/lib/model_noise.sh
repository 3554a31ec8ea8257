# Noise rows of the model's parameter file. Sourced, never run.
# Needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD, and root at the project.

noise_carrier_hz=6e9
noise_fref_hz=250e6
noise_offsets="1e4 3.1623e4 1e5 3.1623e5 1e6 3.1623e6 1e7 3.1623e7 1e8 3.1623e8 1e9"

# ISF SCHEDULE
# 21 phases a period, so that a shift of a third of a period is exactly 7 phases. Kicks of 5 fC, 1.6 to
# 2.7% of the node's charge swing over the corners, shift an edge by up to about 1 ps.
noise_phases=21
noise_kick_c=5e-15
noise_isf_step=2.4p

noise_error() { echo "model_noise: $*" >&2; return 1; }

# Run one deck in its folder, and fail on an ngspice error or on a transient that ended early.
# Usage: noise_deck DECK [END_TIME_SECONDS]
noise_deck() {
  local deck=$1 end=${2:-} log=${1%.sp}.log status=0 reached
  (cd "$(dirname "$deck")" && ngspice -b "$(basename "$deck")" > "$log" 2>&1) || status=$?
  [ $status -eq 0 ] || noise_error "ngspice exit $status on $deck, see $log" || return 1
  if grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error|Unable to open|Undefined parameter|Too (few|many) parameters|DC solution failed|doAnalyses: ' "$log"; then
    grep -E 'Error|ERROR|Fatal|aborted|Timestep|Unable|Undefined|Too |DC solution|doAnalyses' "$log" | head -5 >&2
    noise_error "ngspice error on $deck, see $log"
    return 1
  fi
  if [ -n "$end" ]; then
    reached=$(sed -n 's/^end_time_reached = //p' "$log" | tail -n 1)
    [ -n "$reached" ] || { noise_error "$deck printed no end time, see $log"; return 1; }
    awk -v r="$reached" -v e="$end" 'BEGIN { exit !(r >= e * 0.9999) }' ||
      { noise_error "$deck stopped at $reached s before $end s, see $log"; return 1; }
  fi
  return 0
}

# Node voltages of one operating point as .nodeset lines, so that the analyses of a deck that each
# solve their own operating point need no gmin stepping. Usage: noise_nodeset DECK NODESET
noise_nodeset() {
  local deck=$1 nodeset=$2 op=${1%.sp}_op.sp
  awk '/^\.control/ { print ".control"; print "op"; print "set width = 200"; print "print all > " out; print ".endc"; print ".end"; exit } { print }' \
    out="${op%.sp}.txt" "$deck" > "$op"
  noise_deck "$op" || return 1
  awk '$2 == "=" && $1 !~ /#/ && $1 !~ /^(sense|free)/ { print ".nodeset v(" $1 ")=" $3; n++ } END { exit n < 10 }' "${op%.sp}.txt" > "$nodeset" ||
    { noise_error "no operating point in ${op%.sp}.txt"; return 1; }
}

# Wait for background runs by pid, and fail if any failed.
noise_wait() {
  local pid status=0
  for pid in "$@"; do wait "$pid" || status=1; done
  return $status
}

# Rising crossings of column COLUMN of a wrdata file through LEVEL, one time a line
noise_crossings() {
  awk -v c="$2" -v level="$3" 'NR > 1 { if (NR > 2 && p < level && $c >= level) printf "%.15e\n", t + ($1 - t) * (level - p) / ($c - p); t = $1; p = $c }' "$1"
}

# Every crossing of n1, n2 and n3 through LEVEL, both directions, sorted in time. A node must move 20% of
# LEVEL away from it between crossings, because a kick near the crossing can move the node back over it.
noise_all_crossings() {
  awk -v level="$2" 'NR > 1 {
      for (c = 2; c <= 4; c++) {
        if (NR > 2 && armed[c] && (p[c] - level) * ($c - level) < 0) {
          printf "%.15e\n", t + ($1 - t) * (level - p[c]) / ($c - p[c])
          armed[c] = 0
        }
        if (($c - level) ^ 2 > (0.2 * level) ^ 2) armed[c] = 1
        p[c] = $c
      }
      t = $1
    }' "$1" | sort -g
}

# Ring deck with its placeholders filled. Usage: noise_ring_deck BAND VCTRL KICKS STOP WAVES OUTPUT
noise_ring_deck() {
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@BAND@|$1|g" -e "s|@VCTRL@|$2|" \
    -e "s|@KICKS@|$3|" -e "s|@STOP@|$4|" -e "s|@STEP@|$noise_isf_step|g" -e "s|@WAVES@|$5|" \
    "$root/benches/noise_ring_isf.sp" > "$6"
}

# RING SENSITIVITY
# Writes DIR/isf.txt (phase index, phase, g in rad/C, from kicks into n1), DIR/phases.txt (phase index,
# phase, v(n1), v(n2), v(n3) of the run without kicks) and DIR/ring.txt (period, q_max).
# Usage: noise_ring_isf BAND VCTRL DIR
noise_ring_isf() {
  local band=$1 vctrl=$2 dir=$3 half period start stop kicks zeros pid0 pid1
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

  # PERIOD
  noise_ring_deck "$band" "$vctrl" "0 0" 0.9n "$dir/start.txt" "$dir/start.sp"
  noise_deck "$dir/start.sp" 0.9e-9 || return 1
  read -r period start < <(noise_crossings "$dir/start.txt" 2 "$half" |
    awk '{ t[NR] = $1 } END { if (NR >= 4) printf "%.15e %.15e\n", (t[NR] - t[NR - 2]) / 2, t[NR] }')
  [ -n "${period:-}" ] || { noise_error "ring at band $band, vctrl $vctrl did not start, see $dir/start.log"; return 1; }

  # SCHEDULE
  # The phase steps by 5 of 21 from kick to kick, each kick at least 1.2 periods after the last, so that
  # every kick's edge shift is read a whole period after it and before the next kick.
  awk -v T="$period" -v c0="$start" -v n="$noise_phases" 'BEGIN {
      for (i = 0; i < n; i++) order[i] = (5 * i) % n
      last = -1e9
      for (i = 0; i < n; i++) {
        x = (order[i] + 0.5) / n
        for (m = 0; c0 + (m + x) * T < last + 1.2 * T; m++) ;
        last = c0 + (m + x) * T
        printf "%d %.15e\n", order[i], last
      }
    }' > "$dir/schedule.txt"
  stop=$(awk -v T="$period" 'END { printf "%.4e", $2 + 1.6 * T }' "$dir/schedule.txt")
  kicks=$(awk -v q="$noise_kick_c" '{ i = q / 1e-12; printf "%.6e 0 %.6e %.6e %.6e %.6e %.6e 0 ", $2, $2 + 0.2e-12, i, $2 + 1.0e-12, i, $2 + 1.2e-12 }' "$dir/schedule.txt")
  zeros=$(awk '{ printf "%.6e 0 %.6e 0 %.6e 0 %.6e 0 ", $2, $2 + 0.2e-12, $2 + 1.0e-12, $2 + 1.2e-12 }' "$dir/schedule.txt")

  # RUNS WITHOUT AND WITH KICKS
  noise_ring_deck "$band" "$vctrl" "$zeros" "$stop" "$dir/free.txt" "$dir/free.sp"
  noise_ring_deck "$band" "$vctrl" "$kicks" "$stop" "$dir/kicked.txt" "$dir/kicked.sp"
  noise_deck "$dir/free.sp" "$stop" & pid0=$!
  noise_deck "$dir/kicked.sp" "$stop" & pid1=$!
  noise_wait $pid0 $pid1 || return 1

  # EDGE SHIFTS
  # The shift of each kick is the change of the mean edge delay over the crossings of every node read
  # between one period after the kick and the next kick.
  noise_all_crossings "$dir/free.txt" "$half" > "$dir/free_edges.txt"
  noise_all_crossings "$dir/kicked.txt" "$half" > "$dir/kicked_edges.txt"
  # The kicks move the last edge, which one run may still have and the other not.
  paste "$dir/free_edges.txt" "$dir/kicked_edges.txt" | awk 'NF == 2' > "$dir/edges.txt"
  noise_crossings "$dir/free.txt" 2 "$half" > "$dir/free_rises.txt"
  period=$(awk '{ t[NR] = $1 } END { if (NR > 12) printf "%.15e", (t[NR] - t[NR - 10]) / 10 }' "$dir/free_rises.txt")
  [ -n "$period" ] || { noise_error "too few periods in $dir/free.txt"; return 1; }
  awk -v T="$period" -v q="$noise_kick_c" -v n="$noise_phases" -v pi=3.14159265358979 '
    FILENAME ~ /schedule/ { phase[NR - 1] = $1; kick[NR - 1] = $2; kicks = NR; next }
    FILENAME ~ /free_rises/ { rise[++rises] = $1; next }
    ($2 - $1) ^ 2 > (T / 12) ^ 2 { print "model_noise: the runs lost their edge order at " $1 " s" > "/dev/stderr"; exit 1 }
    { edge[++edges] = $1; delay[edges] = $2 - $1 }
    END {
      for (i = -1; i < kicks; i++) {
        from = (i < 0) ? kick[0] - 0.6 * T : kick[i] + T
        to = (i < kicks - 1) ? kick[i + 1] : kick[i] + 1.6 * T
        sum = 0; count = 0
        for (e = 1; e <= edges; e++) if (edge[e] >= from && edge[e] < to) { sum += delay[e]; count++ }
        if (count == 0) { print "model_noise: no edge to read after kick " i > "/dev/stderr"; exit 1 }
        mean[i] = sum / count
      }
      for (i = 0; i < kicks; i++) {
        for (r = rises; r > 0 && rise[r] > kick[i]; r--) ;
        if (r == 0) { print "model_noise: no rising n1 edge before kick " i > "/dev/stderr"; exit 1 }
        shift = mean[i] - mean[i - 1]
        printf "%d %.6f %.6e %.4e\n", phase[i], (kick[i] - rise[r]) / T, -2 * pi * shift / (T * q), shift
      }
    }' "$dir/schedule.txt" "$dir/free_rises.txt" "$dir/edges.txt" | sort -n > "$dir/isf_kicks.txt" || return 1
  [ "$(wc -l < "$dir/isf_kicks.txt")" -eq "$noise_phases" ] || { noise_error "ISF has the wrong count of kicks, see $dir"; return 1; }

  # ISF ON THE PHASE GRID
  # Each kick's phase is read from the run without kicks, and g is interpolated onto the grid.
  awk -v n="$noise_phases" '
    { x[NR] = $2; g[NR] = $3 }
    END {
      for (j = 0; j < n; j++) {
        target = (j + 0.5) / n
        found = 0
        for (a = 1; a <= NR && !found; a++) {
          b = (a % NR) + 1
          xa = x[a]; xb = x[b]; if (xb <= xa) xb += 1
          t = target; if (t < xa) t += 1
          if (t >= xa && t <= xb) { value = g[a] + (g[b] - g[a]) * (t - xa) / (xb - xa); found = 1 }
        }
        if (!found) { print "model_noise: no ISF around phase " target > "/dev/stderr"; exit 1 }
        printf "%d %.6f %.6e\n", j, target, value
      }
    }' <(sort -k2 -g "$dir/isf_kicks.txt") > "$dir/isf.txt" || return 1

  # BIAS POINTS AND CHARGE SWING
  # The node voltages at each phase are read in the last whole period of the run without kicks. q_max, the
  # node's C vdd, is the charge the ring draws from its supply a cycle shared over three nodes.
  awk -v n="$noise_phases" -v T="$period" -v vdd="$SIGNOFF_VDD" -v out="$dir/ring.txt" '
    FILENAME ~ /free_rises/ { rise[++rises] = $1; next }
    FNR == 1 { next }
    { t[++m] = $1; v1[m] = $2; v2[m] = $3; v3[m] = $4; i[m] = $5 }
    END {
      start = rise[rises - 1]
      for (j = 0; j < n; j++) {
        at = start + (j + 0.5) / n * T
        for (k = 2; k <= m && t[k] < at; k++) ;
        w = (at - t[k - 1]) / (t[k] - t[k - 1])
        printf "%d %.6f %.6f %.6f %.6f\n", j, (j + 0.5) / n, v1[k - 1] + w * (v1[k] - v1[k - 1]), v2[k - 1] + w * (v2[k] - v2[k - 1]), v3[k - 1] + w * (v3[k] - v3[k - 1])
      }
      from = rise[rises - 11]; to = rise[rises - 1]; charge = 0
      for (k = 2; k <= m; k++) if (t[k] > from && t[k] <= to) charge += (t[k] - t[k - 1]) * (i[k] + i[k - 1]) / 2
      cycles = 10
      printf "period %.6e\ncurrent %.6e\nq_max %.6e\n", T, charge / (to - from), charge / cycles / 3 > out
    }' "$dir/free_rises.txt" "$dir/free.txt" > "$dir/phases.txt"
}

# RING DEVICE NOISE
# Writes DIR/held/noise_K_J, the noise of every device into node K at phase J, at 1 kHz to 10 GHz.
# Usage: noise_ring_held BAND VCTRL DIR
noise_ring_held() {
  local band=$1 vctrl=$2 dir=$3 v1 v2 v3
  v1=$(awk '{ printf "%.6f ", $3 + 1 }' "$dir/phases.txt")
  v2=$(awk '{ printf "%.6f ", $4 + 1 }' "$dir/phases.txt")
  v3=$(awk '{ printf "%.6f ", $5 + 1 }' "$dir/phases.txt")
  rm -rf "$dir/held"
  mkdir -p "$dir/held"
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@BAND@|$band|g" -e "s|@VCTRL@|$vctrl|" \
    -e "s|@V1@|$v1|" -e "s|@V2@|$v2|" -e "s|@V3@|$v3|" -e "s|@OUT@|$dir/held/noise|" \
    "$root/benches/noise_ring_held.sp" > "$dir/held.sp"
  noise_deck "$dir/held.sp" || return 1
  grep -q '^HELD DONE' "$dir/held.log" || { noise_error "the held ring runs did not finish, see $dir/held.log"; return 1; }
  [ "$(ls "$dir/held" | wc -l)" -eq $((3 * noise_phases)) ] || { noise_error "held ring runs are missing, see $dir/held"; return 1; }

  # OUTLIERS
  # The kit's BSIM-CMG has read the gate-current noise of one ring device as 1.8e3 V/rtHz at a single
  # held bias (ff, n2 at phase 5, 2026-12-24), with the .noise matrix singular at the bias capacitor's
  # inner drain as at every phase. A phase whose node noise at any frequency is 1000 times the median
  # of that node's phases is run again with the three held nodes 0.5 mV higher, and the bench fails if
  # the repeat is still out.
  local phase count=0
  for phase in $(noise_held_outliers "$dir/held"); do
    count=$((count + 1))
    # Each list holds the phase twice, because compose reads a single value as a scalar that the
    # deck's loop cannot index.
    v1=$(awk -v j="$phase" '$1 == j { printf "%.6f %.6f", $3 + 1.0005, $3 + 1.0005 }' "$dir/phases.txt")
    v2=$(awk -v j="$phase" '$1 == j { printf "%.6f %.6f", $4 + 1.0005, $4 + 1.0005 }' "$dir/phases.txt")
    v3=$(awk -v j="$phase" '$1 == j { printf "%.6f %.6f", $5 + 1.0005, $5 + 1.0005 }' "$dir/phases.txt")
    rm -rf "$dir/held_again_$phase"
    mkdir -p "$dir/held_again_$phase"
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@BAND@|$band|g" -e "s|@VCTRL@|$vctrl|" \
      -e "s|@V1@|$v1|" -e "s|@V2@|$v2|" -e "s|@V3@|$v3|" -e "s|@OUT@|$dir/held_again_$phase/noise|" \
      "$root/benches/noise_ring_held.sp" > "$dir/held_again_$phase.sp"
    noise_deck "$dir/held_again_$phase.sp" || return 1
    grep -q '^HELD DONE' "$dir/held_again_$phase.log" || { noise_error "the repeat of held phase $phase did not finish"; return 1; }
    for k in 1 2 3; do
      cp "$dir/held_again_$phase/noise_${k}_0" "$dir/held/noise_${k}_$phase" || { noise_error "no repeat of node $k at phase $phase"; return 1; }
    done
    echo "note: the held ring's noise at phase $phase was 1000 times the median of its node's phases and was run again 0.5 mV higher" >&2
  done
  [ $count -eq 0 ] || [ -z "$(noise_held_outliers "$dir/held")" ] ||
    { noise_error "held ring noise still out after the repeats, see $dir/held"; return 1; }
}

# Phases whose node noise at some frequency is 1000 times the median over the node's phases
# Usage: noise_held_outliers HELD_DIR
noise_held_outliers() {
  local k
  for k in 1 2 3; do
    awk -v k="$k" '
      FNR == 1 { split(FILENAME, part, "_"); j = part[length(part)]; for (c = 1; c <= NF; c++) if ($c == "onoise_spectrum") column = c; row = 0; next }
      { row++; value[row, j] = $column + 0; rows = row; phases[j] = 1 }
      END {
        for (r = 1; r <= rows; r++) {
          n = 0
          for (j in phases) list[++n] = value[r, j]
          for (a = 1; a <= n; a++) for (b = a + 1; b <= n; b++) if (list[b] < list[a]) { t = list[a]; list[a] = list[b]; list[b] = t }
          median = list[int((n + 1) / 2)]
          for (j in phases) if (!(value[r, j] <= 1000 * median)) out[j] = 1
        }
        for (j in out) print j
      }' "$1"/noise_${k}_*
  done | sort -nu
}

# PHASE NOISE
# n2 and n3 are taken to see the ISF of n1 a third and two thirds of a period on (7 and 14 phases),
# which the ring's rotation gives when its stages are equal. Kicks into n2 at tt agreed within 1.4%
# in rms. Each device's thermal noise that is still there at 10 GHz enters through the rms
# of the ISF weighted by its own noise over the cycle. Its flicker, and the thermal noise that only
# reaches the nodes below the carrier, enter through the dc of that product. The header bias
# replica's noise reaches the nodes through pbias, whose pole is near 1.5 GHz at tt. A device that
# reaches two nodes reaches them with the same sign (the header bias reaches all three).
# ASAP7's model cards carry no noise parameters, so the flicker is BSIM-CMG's default.
# Writes DIR/ring_rows.txt (offset, S_phi) and DIR/ring_figures.txt.
# Usage: noise_ring_combine DIR
noise_ring_combine() {
  local dir=$1 files=() k j
  for k in 1 2 3; do for ((j = 0; j < noise_phases; j++)); do files+=("$dir/held/noise_${k}_$j"); done; done
  awk -v n="$noise_phases" -v offsets="$noise_offsets" -v carrier="$noise_carrier_hz" \
      -v figures="$dir/ring_figures.txt" -v pi=3.14159265358979 '
    FILENAME ~ /isf.txt$/ { g1[$1] = $3; next }
    FILENAME ~ /ring.txt$/ { ring[$1] = $2; next }
    FNR == 1 {
      split(FILENAME, part, "_"); k = part[length(part) - 1]; j = part[length(part)]
      delete name
      for (c = 1; c <= NF; c++) name[c] = $c
      delete device
      for (c = 1; c <= NF; c++) if (name[c] ~ /^onoise_.*_1overf$/) { d = substr(name[c], 1, length(name[c]) - 7); device[d] = 1 }
      files++
      next
    }
    {
      for (c = 1; c <= NF; c++) value[name[c]] = $c
      f = value["frequency"]
      for (d in device) {
        if (!((d "_1overf") in value) || !(d in value)) { print "model_noise: no total for " d > "/dev/stderr"; exit 1 }
        flicker = value[d "_1overf"] ^ 2
        total = value[d] ^ 2
        thermal = (total > flicker ? total - flicker : 0)
        if (f < 2e3) K[d, k, j] = flicker * f
        if (f > 0.5e8 && f < 2e8) L[d, k, j] = thermal
        if (f > 0.5e10) H[d, k, j] = thermal
        seen[d] = 1
      }
      rows++
    }
    END {
      if (files != 3 * n || rows != 24 * n) { print "model_noise: held ring files incomplete" > "/dev/stderr"; exit 1 }
      for (j = 0; j < n; j++) { g[1, j] = g1[j]; g[2, j] = g1[(j + 7) % n]; g[3, j] = g1[(j + 14) % n] }
      white = 0; flick = 0
      for (d in seen) {
        rms = 0; slow = 0; dc = 0
        for (j = 0; j < n; j++) {
          sum = 0; below = 0; low = 0
          for (k = 1; k <= 3; k++) {
            excess = L[d, k, j] - H[d, k, j]
            sum += g[k, j] * sqrt(H[d, k, j]); below += g[k, j] * sqrt(excess > 0 ? excess : 0); low += g[k, j] * sqrt(K[d, k, j])
          }
          rms += sum ^ 2 / n; slow += below / n; dc += low / n
        }
        rms += slow ^ 2
        white += rms; flick += dc ^ 2
        white_part[d] = rms; flicker_part[d] = dc ^ 2
      }
      if (white <= 0) { print "model_noise: no white noise from the ring" > "/dev/stderr"; exit 1 }
      q = ring["q_max"]
      for (j = 0; j < n; j++) { mean += g1[j] / n; square += g1[j] ^ 2 / n }
      corner = flick / white
      count = split(offsets, offset, " ")
      for (i = 1; i <= count; i++) {
        f = offset[i]
        printf "%s %.6e\n", f, white / (2 * pi * f) ^ 2 + flick / (f * (2 * pi * f) ^ 2)
      }
      s1m = white / (2 * pi * 1e6) ^ 2 + flick / (1e6 * (2 * pi * 1e6) ^ 2)
      printf "period_s %.6e\nfrequency_hz %.6e\nq_max_c %.6e\ngamma_rms %.4f\ngamma_dc %.4f\n", ring["period"], 1 / ring["period"], q, sqrt(square) * q, mean * q > figures
      printf "white_rad2_per_s %.6e\nflicker_rad2 %.6e\nflicker_corner_hz %.6e\nL_1MHz_dBc_Hz %.2f\n", white, flick, corner, 10 * log(s1m / 2) / log(10) > figures

      # Largest three devices of each kind
      for (rank = 1; rank <= 3; rank++) {
        best = ""; for (d in white_part) if (!(d in shown_white) && (best == "" || white_part[d] > white_part[best])) best = d
        shown_white[best] = 1; printf "white_share %s %.3f\n", substr(best, 8), white_part[best] / white > figures
        best = ""; for (d in flicker_part) if (!(d in shown_flicker) && (best == "" || flicker_part[d] > flicker_part[best])) best = d
        shown_flicker[best] = 1; printf "flicker_share %s %.3f\n", substr(best, 8), flicker_part[best] / flick > figures
      }
    }' "$dir/isf.txt" "$dir/ring.txt" "${files[@]}" > "$dir/ring_rows.txt"
}

# EDGE STAGES
# One line a stage: row, stage, block, output net, edge, node in the slew run, then the nets held
# during the edge (1 = vdd, 0 = ground). Every stage is read with its output held at vdd/2 and its
# inputs at the levels they reach during the edge. The divider's last cell is not a stage of any row,
# because the retimer samples its output with tens of ps of setup, so its timing noise does not reach
# div_pfd. The detector's reference input stage is counted with div_pfd, since the model adds the
# two rows into the detector error.
noise_edge_stages() {
  cat <<'STAGES'
ref_inj refb ref_buffer refb fall xref_buffer.refb ref_in=1
ref_inj ref_inj ref_buffer ref_inj rise ref_inj ref_in=1 refb=0
ref_inj gb injector gb fall xinjector.gb ref=1 d3=1
ref_inj g1 injector g1 rise xinjector.g1 ref=0 gb=0
ref_inj g2 injector g2 fall xinjector.g2 ref=0 g1=1
ref_inj gate injector gate rise xinjector.gate ref=0 g2=0
ref_pfd refb ref_buffer refb fall xref_buffer.refb ref_in=1
ref_pfd ref_pfd ref_buffer ref_pfd rise ref_buf ref_in=1 refb=0
ref_pfd gb ref_delay gb fall xref_delay.gb in=1 d3=1
ref_pfd g1 ref_delay g1 rise xref_delay.g1 in=0 gb=0
ref_pfd g2 ref_delay g2 fall xref_delay.g2 in=0 g1=1
ref_pfd gate ref_delay gate rise xref_delay.gate in=0 g2=0
ref_pfd r1 ref_delay r1 fall xref_delay.r1 in=1 gate=1 r2=0
ref_pfd r2 ref_delay r2 rise xref_delay.r2 in=1 r1=0
ref_pfd qb ref_delay qb fall xref_delay.qb in=1 r2=1 x2=1
ref_pfd out ref_delay out rise ref_pfd in=1 qb=0
div_pfd qb retimer qb fall xretimer.qb d=1 clk=1 x2=1
div_pfd div_pfd retimer div_pfd rise div_pfd d=1 clk=1 qb=0
div_pfd rb pfd rb fall xpfd.rb ref=1 div=0 ra=1 up_inner=0
div_pfd db pfd db fall xpfd.db ref=0 div=1 da=1 dn_inner=0
STAGES
}

# Copy of subcircuit BLOCK from the netlist with the internal nets NETS added to its ports, cut to
# the devices that the output net's current flows through and those that bias their gates. A gate on
# a port or a held net ends the cut, so the latches and dynamic nodes elsewhere in the block, which
# left the held operating points to source stepping, are left out. The output is held, so the loads
# that its gates present do not matter.
# Usage: noise_probe_cell BLOCK NAME OUTPUT HELD EXTRA...
noise_probe_cell() {
  local block=$1 name=$2 output=$3 held=$4
  shift 4
  awk -v block="$block" -v name="$name" -v output="$output" -v held="$held" -v extra="$*" '
    tolower($1) == ".subckt" && tolower($2) == tolower(block) { inside = 1; header = $0; for (i = 3; i <= NF; i++) port[$i] = 1; next }
    inside && tolower($1) == ".ends" { inside = 0; found = 1; next }
    inside && /^[Nn]/ { devices++; line[devices] = $0; drain[devices] = $2; gate[devices] = $3; source[devices] = $4; next }
    inside && /^[Cc]/ { caps++; cap[caps] = $0; top[caps] = $2; bottom[caps] = $3; next }
    END {
      if (!found) { print "model_noise: no subcircuit " block > "/dev/stderr"; exit 1 }
      split(held, list, " "); for (i in list) stop[list[i]] = 1
      stop["vdd"] = 1; stop["vss"] = 1
      channel[output] = 1
      do {
        grown = 0
        for (d = 1; d <= devices; d++) {
          if (used[d] || !(channel[drain[d]] || channel[source[d]])) continue
          used[d] = 1; grown = 1
          if (!(drain[d] in stop)) channel[drain[d]] = 1
          if (!(source[d] in stop)) channel[source[d]] = 1
          if (!(gate[d] in stop) && !(gate[d] in port)) channel[gate[d]] = 1
        }
      } while (grown)
      sub(/^[^ ]+ +[^ ]+/, ".subckt " name, header)
      print header " " extra
      for (d = 1; d <= devices; d++) if (used[d]) print line[d]
      for (c = 1; c <= caps; c++) if (channel[top[c]] || channel[bottom[c]]) print cap[c]
      print ".ends"
    }' "$SIGNOFF_NETLIST"
}

# Port list of subcircuit BLOCK
noise_ports() {
  awk -v block="$1" 'tolower($1) == ".subckt" && tolower($2) == tolower(block) { for (i = 3; i <= NF; i++) printf "%s ", $i; exit }' "$SIGNOFF_NETLIST"
}

# EDGE SLEWS
# Writes DIR/slews.txt (row, stage, slew in V/s at vdd/2) from one transient of every path, whose
# retimer takes its clock from the ring run in DIR/free.txt.
# Usage: noise_edge_slews BAND VCTRL DIR
noise_edge_slews() {
  local band=$1 vctrl=$2 dir=$3 half clock nodes
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

  # One rising n2 edge, from its last low point to the next high point, moved to start at 0.3 ns
  clock=$(awk -v half="$half" 'NR > 1 {
      t[++m] = $1; v[m] = $3
      if (m > 1 && v[m - 1] < half && v[m] >= half) cross = m
    }
    END {
      for (a = cross; a > 1 && v[a - 1] <= v[a]; a--) ;
      for (b = cross; b < m && v[b + 1] >= v[b]; b++) ;
      if (!cross || b - a < 4) exit 1
      printf "0 %.6f", v[a]
      for (k = a; k <= b; k++) printf " %.6e %.6f", 0.3e-9 + t[k] - t[a], v[k]
    }' "$dir/free.txt") || { noise_error "no rising n2 edge in $dir/free.txt"; return 1; }
  nodes=$(noise_edge_stages | awk '{ print "v(" $6 ")" }' | sort -u | tr '\n' ' ')
  awk 'tolower($1) == ".subckt" && tolower($2) == "pfd" { inside = 1; $2 = "pfd_core"; print; next }
    inside && tolower($1) == ".ends" { print ".ends"; inside = 0; next }
    inside && $1 ~ /^[Nn][Ff]/ { next }
    inside { print }' "$SIGNOFF_NETLIST" > "$dir/pfd_core.sp"
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@BAND@|$band|g" -e "s|@VCTRL@|$vctrl|" \
    -e "s|@PFD_CORE@|$dir/pfd_core.sp|" -e "s|@CLOCK@|$clock|" -e "s|@WAVES@|$dir/edges_tran.txt|" -e "s|@NODES@|$nodes|" \
    "$root/benches/noise_edges_tran.sp" > "$dir/edges_tran.sp"
  noise_deck "$dir/edges_tran.sp" 0.6e-9 || return 1

  # Slope over the step that holds the first crossing in the edge's direction after 0.15 ns
  noise_edge_stages | awk -v half="$half" '
    FNR == NR { row[NR] = $1; stage[NR] = $2; edge[NR] = $5; node[NR] = "v(" $6 ")"; stages = NR; next }
    FNR == 1 { for (c = 1; c <= NF; c++) column[$c] = c; next }
    { for (s = 1; s <= stages; s++) {
        c = column[node[s]]
        if (!c) { print "model_noise: no wave of " node[s] > "/dev/stderr"; exit 1 }
        if (!(s in slew) && $1 > 0.15e-9 && FNR > 2) {
          up = (last[c] < half && $c >= half); down = (last[c] > half && $c <= half)
          if ((edge[s] == "rise" && up) || (edge[s] == "fall" && down)) slew[s] = ($c - last[c]) / ($1 - time)
        }
      }
      for (c in column) last[column[c]] = $(column[c])
      time = $1
    }
    END { for (s = 1; s <= stages; s++) { if (!(s in slew)) { print "model_noise: no " edge[s] " edge at " node[s] > "/dev/stderr"; exit 1 } print row[s], stage[s], slew[s] } }
  ' - "$dir/edges_tran.txt" > "$dir/slews.txt"
}

# EDGE DEVICE NOISE
# Writes DIR/edges_ROW.txt (stage, held current in A, noise current density at 1e4 to 1e10 Hz).
# The stages go three to a deck. With whole block copies, the ten stages of ref_pfd in one deck lost
# their operating point at tt although every group of up to five solved.
# Usage: noise_edge_held ROW BAND VCTRL DIR
noise_edge_held() {
  local row=$1 band=$2 vctrl=$3 dir=$4 group
  noise_edge_stages | awk -v row="$row" -v dir="$dir" '$1 == row { n++; print > (dir "/stages_" row "_" int((n - 1) / 3)) }'
  : > "$dir/edges_$row.txt"
  for group in "$dir"/stages_"$row"_*; do
    noise_edge_group "${group##*/stages_}" "$group" "$band" "$vctrl" "$dir" || return 1
    cat "$dir/edges_${group##*/stages_}.txt" >> "$dir/edges_$row.txt"
  done
  [ -s "$dir/edges_$row.txt" ] || { noise_error "no stages for $row"; return 1; }
}

# Usage: noise_edge_group NAME STAGES BAND VCTRL DIR
noise_edge_group() {
  local row=$1 stages=$2 band=$3 vctrl=$4 dir=$5 deck index=0 stage block output holds ports extra bit i h
  local line port net level connection connections
  deck=$dir/edges_$row.sp
  {
    echo "held edge stages of $row, outputs at vdd/2 and inputs at their levels during the edge"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
  } > "$deck"
  : > "$dir/edges_$row.body"
  : > "$dir/edges_$row.body.names"
  while read -r line; do
    set -- $line
    stage=$2 block=$3 output=$4
    shift 6
    holds="$*"
    index=$((index + 1))
    ports=$(noise_ports "$block")
    [ -n "$ports" ] || { noise_error "no subcircuit $block in $SIGNOFF_NETLIST"; return 1; }
    extra=$(for net in $output ${holds//=[01]/}; do case " $ports " in *" $net "*) ;; *) echo "$net" ;; esac; done | sort -u | tr '\n' ' ' || true)
    noise_probe_cell "$block" "probe_$index" "$output" "${holds//=[01]/}" $extra >> "$deck" || return 1
    connections=""
    for port in $ports $extra; do
      level=""
      for h in $holds; do if [ "${h%%=*}" = "$port" ]; then level=${h#*=}; fi; done
      case $port in
        "$output") connection=held$index ;;
        *) case $level in
             1) connection=vdd ;;
             0) connection=0 ;;
             *) case $port in
                  vdd|inj_en|pump_en|ring) connection=vdd ;;
                  vss) connection=0 ;;
                  refbias|flagbias|vctrl|band[0-4]) connection=$port ;;
                  *) connection=free${index}_$port ;;
                esac ;;
           esac ;;
      esac
      connections="$connections $connection"
    done
    {
      echo "xstage$index$connections probe_$index"
      echo "vhold$index held$index 0 {vdd/2}"
      echo "hsense$index sense$index 0 vhold$index 1"
    } >> "$dir/edges_$row.body"
    echo "$index $stage" >> "$dir/edges_$row.body.names"
  done < "$stages"
  [ $index -gt 0 ] || { noise_error "no stages for $row"; return 1; }
  {
    echo "vdd vdd 0 {vdd}"
    echo "vcontrol vctrl 0 $vctrl ac 1"
    for bit in 0 1 2 3 4; do echo "vband$bit band$bit 0 {vdd*(floor($band/2^$bit)-2*floor($band/2^($bit+1)))}"; done
    echo "rbias_en vdd bias_en 10k"
    echo "xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias"
    echo "cw_pbias pbias 0 {1f*cap_scale}"
    echo "cw_nbias nbias 0 {1f*cap_scale}"
    echo "cw_refbias refbias 0 {1f*cap_scale}"
    echo "cw_flagbias flagbias 0 {1f*cap_scale}"
    cat "$dir/edges_$row.body"
    echo ".options rshunt=1e9"
    echo ".nodeset v(xbias.core_p)=0.5 v(xbias.core_g)=0.32 v(xbias.core_d)=0.49 v(nbias)=0.28 v(pbias)=0.36 v(refbias)=0.18"
    echo ".include $dir/edges_$row.nodeset"
    echo ".control"
    echo "set noaskquit"
    echo "op"
    for ((i = 1; i <= index; i++)); do echo "let current$i = i(vhold$i)"; echo "echo \"CURRENT $i \$&current$i\""; done
    echo "destroy all"
    for ((i = 1; i <= index; i++)); do
      echo "noise v(sense$i) vcontrol dec 2 1e4 1e10"
      echo "setplot noise1"
      echo "let density = onoise_spectrum^2"
      echo "echo \"NOISE $i \$&density\""
      echo "destroy all"
    done
    echo ".endc"
    echo ".end"
  } >> "$deck"
  rm -f "$dir/edges_$row.body"
  : > "$dir/edges_$row.nodeset"
  noise_nodeset "$deck" "$dir/edges_$row.nodeset" || return 1
  noise_deck "$deck" || return 1

  # Lines are stage, held current, then the noise current density at 1e4 to 1e10 Hz, two a decade
  awk -v names="$dir/edges_$row.body.names" '
    BEGIN { while ((getline line < names) > 0) { split(line, part, " "); stage[part[1]] = part[2]; count++ } }
    $1 == "CURRENT" && NF == 3 { current[$2] = ($3 < 0 ? -$3 : $3) }
    { gsub(/"/, "") }
    $1 == "NOISE" && NF == 15 { noise[$2] = $3; for (c = 4; c <= NF; c++) noise[$2] = noise[$2] " " $c }
    END {
      for (i = 1; i <= count; i++) {
        if (!(i in current) || !(i in noise) || current[i] <= 0) { print "model_noise: stage " stage[i] " has no current or noise" > "/dev/stderr"; exit 1 }
        print stage[i], current[i], noise[i]
      }
    }' "${deck%.sp}.log" > "$dir/edges_$row.txt"
  rm -f "$dir/edges_$row.body.names"
}

# EDGE TIMING NOISE
# A stage's edge comes when its output has taken C vdd/2 at the held current I, after tau = (vdd/2)/slew.
# Noise that is white beyond 1/tau (the density at 10 GHz) adds an independent (S/2) tau / I^2 to each
# edge, so sampled once a reference period it spreads over 0 to fref/2. The rest of the density, the
# flicker and the bias rail noise below its own corner of about 100 MHz, moves the edge by tau dI/I and
# is not folded.
# Writes DIR/edge_rows_ROW.txt (offset, S_t) and DIR/edge_figures_ROW.txt.
# Usage: noise_edge_combine ROW DIR
noise_edge_combine() {
  local row=$1 dir=$2
  awk -v row="$row" -v vdd="$SIGNOFF_VDD" -v fref="$noise_fref_hz" -v offsets="$noise_offsets" -v figures="$dir/edge_figures_$row.txt" '
    FILENAME ~ /slews/ { if ($1 == row) slew[$2] = ($3 < 0 ? -$3 : $3); next }
    {
      stage = $1; current = $2; white = $NF
      if (!(stage in slew) || slew[stage] <= 0) { print "model_noise: no slew for " row " " stage > "/dev/stderr"; bad = 1; exit 1 }
      tau = vdd / 2 / slew[stage]
      variance = white * tau / (2 * current ^ 2)
      folded += 2 * variance / fref
      for (i = 1; i <= 11; i++) { excess = $(i + 2) - white; if (excess > 0) slow[i] += tau ^ 2 * excess / current ^ 2 }
      printf "%s %s current_a %.4e slew_v_per_s %.4e tau_s %.4e white_sigma_s %.4e slow_st_1mhz %.4e\n", row, stage, current, slew[stage], tau, sqrt(variance), tau ^ 2 * ($7 - white > 0 ? $7 - white : 0) / current ^ 2 > figures
      stages++
    }
    END {
      if (bad || stages == 0) exit 1
      count = split(offsets, offset, " ")
      if (count != 11) exit 1
      for (i = 1; i <= count; i++) printf "%s %.6e\n", offset[i], folded + slow[i]
    }' "$dir/slews.txt" "$dir/edges_$row.txt" > "$dir/edge_rows_$row.txt"
}

# PUMP CURRENT NOISE
# Writes DIR/pump_rows.txt (offset, S_I) and DIR/pump_figures.txt.
# Usage: noise_pump DIR
noise_pump() {
  local dir=$1
  sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@NODESET@|$dir/pump.nodeset|" \
    "$root/benches/noise_pump.sp" > "$dir/pump.sp"
  : > "$dir/pump.nodeset"
  noise_nodeset "$dir/pump.sp" "$dir/pump.nodeset" || return 1
  noise_deck "$dir/pump.sp" || return 1
  awk -v offsets="$noise_offsets" -v figures="$dir/pump_figures.txt" '
    { gsub(/"/, "") }
    $1 == "CURRENT" && NF == 2 { current = $2 }
    $1 == "PUMP" { for (c = 2; c <= NF; c++) density[c - 1] = $c; points = NF - 1 }
    END {
      count = split(offsets, offset, " ")
      if (points != count || current == "") { print "model_noise: pump noise or current missing" > "/dev/stderr"; exit 1 }
      for (i = 1; i <= count; i++) printf "%s %.6e\n", offset[i], density[i]
      printf "net_current_a %.4e\n", current > figures
    }' "$dir/pump.log" > "$dir/pump_rows.txt"
}

# ROWS
# Prints the noise rows of the parameter file for the ring at BAND and VCTRL, its lock point near
# 6 GHz, and writes every figure behind them into $SIGNOFF_DIR/noise/figures.txt. The ring, the pump
# and the held edge stages run side by side, at most three ngspice processes at a time.
# Usage: model_noise_rows BAND VCTRL
model_noise_rows() (
  set -euo pipefail
  local band=${1:-} vctrl=${2:-} dir ring_pid side_pid row name
  [ -n "$band" ] && [ -n "$vctrl" ] || noise_error "usage: model_noise_rows BAND VCTRL"
  local variable
  for variable in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!variable:-}" ] || noise_error "$variable is not set"
  done
  root=${root:-$PWD}
  dir=$SIGNOFF_DIR/noise
  rm -rf "$dir"
  mkdir -p "$dir"

  noise_ring_isf "$band" "$vctrl" "$dir" & ring_pid=$!
  { noise_pump "$dir" && for row in ref_inj ref_pfd div_pfd; do noise_edge_held "$row" "$band" "$vctrl" "$dir" || exit 1; done; } & side_pid=$!
  noise_wait $ring_pid $side_pid

  noise_ring_held "$band" "$vctrl" "$dir" & ring_pid=$!
  noise_edge_slews "$band" "$vctrl" "$dir" & side_pid=$!
  noise_wait $ring_pid $side_pid

  noise_ring_combine "$dir"
  for row in ref_inj ref_pfd div_pfd; do noise_edge_combine "$row" "$dir"; done

  # The ring runs within 1% of 6 GHz, and S_phi at a fixed offset goes as the
  # square of the carrier, so the ring rows are scaled to the carrier row.
  local frequency
  frequency=$(awk '$1 == "frequency_hz" { print $2 }' "$dir/ring_figures.txt")
  {
    echo "noise_carrier_hz = $noise_carrier_hz"
    awk -v scale="$(awk -v c="$noise_carrier_hz" -v f="$frequency" 'BEGIN { print (c / f) ^ 2 }')" '{ printf "noise_ring = %s %.6e\n", $1, $2 * scale }' "$dir/ring_rows.txt"
    for row in ref_inj ref_pfd div_pfd; do awk -v key="noise_$row" '{ printf "%s = %s %.6e\n", key, $1, $2 }' "$dir/edge_rows_$row.txt"; done
    awk '{ printf "noise_pump = %s %.6e\n", $1, $2 }' "$dir/pump_rows.txt"
  } > "$dir/rows.txt"
  awk -v offsets="$noise_offsets" '
    $1 == "noise_carrier_hz" && NF == 3 { carrier++; next }
    NF != 4 || $2 != "=" || $3 + 0 <= 0 || $4 + 0 <= 0 || $4 !~ /^[0-9.]+e[-+][0-9]+$/ { print "model_noise: bad row: " $0 > "/dev/stderr"; bad = 1; next }
    { count[$1]++ }
    END {
      n = split(offsets, list, " ")
      if (carrier != 1) bad = 1
      if (count["noise_ring"] != n || count["noise_ref_inj"] != n || count["noise_ref_pfd"] != n || count["noise_div_pfd"] != n || count["noise_pump"] != n) {
        print "model_noise: a noise row set is incomplete" > "/dev/stderr"; bad = 1
      }
      exit bad
    }' "$dir/rows.txt" || noise_error "rows failed their check, see $dir/rows.txt"

  {
    sed 's/^/ring /' "$dir/ring_figures.txt"
    for row in ref_inj ref_pfd div_pfd; do cat "$dir/edge_figures_$row.txt"; done
    sed 's/^/pump /' "$dir/pump_figures.txt"
  } > "$dir/figures.txt"
  cat "$dir/rows.txt"
)
