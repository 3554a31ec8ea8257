# Block measurements of the model bench and the parameter file they fill. Sourced, never run.
# Needs: fail and value_of from common.sh, and root and SIGNOFF_* from require_signoff_env.
source "$(dirname "${BASH_SOURCE[0]}")/preset_cases.sh"

model_fref_hz=250e6
model_target_hz=6.0e9  # N = 24
model_lags="-30 -20 -10 -5 0 5 10 20 30"
model_advance_fall=4  # the n1 fall after the pulse whose advance is read

# DECKS

# CPU seconds of the children of this shell between two times files, user plus system. times must be
# called directly, since in a command substitution it reports the subshell's children alone.
# Usage: model_cpu_between BEFORE AFTER
model_cpu_between() {
  awk 'FNR == 2 { t = 0; for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); t += part[1] * 60 + part[2] } if (NR == FNR) a = t; else b = t }
    END { printf "%.2f\n", b - a }' "$1" "$2"
}

# Header and deck of one run in $SIGNOFF_DIR/NAME. TEMPLATE may name @HEADER@, @NETLIST@ and @ROOT@.
# Usage: model_deck NAME TEMPLATE [param=value ...]
model_deck() {
  local name=$1 template=$2 folder=$SIGNOFF_DIR/$1 assignment
  shift 2
  mkdir -p "$folder"
  {
    echo ".include $SIGNOFF_HEADER"
    for assignment in "$@"; do echo ".param $assignment"; done
  } > "$folder/header.spice"
  sed -e "s|@HEADER@|$folder/header.spice|g" -e "s|@NETLIST@|$SIGNOFF_NETLIST|g" -e "s|@ROOT@|$root|g" "$template" > "$folder/deck.sp"
}

# Runs the deck of NAME from $SIGNOFF_DIR. Fails on an ngspice error or a failed measure, a log
# without its DONE line, or a transient that stopped before END_S.
# Usage: model_spice NAME DONE_PATTERN [END_S]
model_spice() {
  local folder=$SIGNOFF_DIR/$1 done=$2 end=${3:-} status=0 reached limit
  times > "$folder/times_before"
  (cd "$SIGNOFF_DIR" && ngspice -b "$folder/deck.sp" > "$folder/run.log" 2>&1) || status=$?
  # The operating point of the decks with the pump and its bias fails now and then with every node NaN
  # after gmin and source stepping: at ss, -20 C the kick deck failed at 11 of 201 held levels 7 uV
  # apart, and each of them solved with the first Newton pass skipped (2026-12-24). A power-up from zero
  # and starts from the rails all land on the same state, so this is the solver's, and a deck whose
  # operating point fails is run once more with noopiter.
  if grep -aq 'Transient op failed' "$folder/run.log" && ! grep -Eqi '^\.options.*noopiter' "$folder/header.spice" "$folder/deck.sp"; then
    mv "$folder/run.log" "$folder/run.log.no_op"
    echo ".options noopiter" >> "$folder/header.spice"
    echo "note: $1 found no operating point and was run again with noopiter" >&2
    status=0
    (cd "$SIGNOFF_DIR" && ngspice -b "$folder/deck.sp" > "$folder/run.log" 2>&1) || status=$?
  fi
  # Time-step stops at the reference driver come and go with the edge placement (the injection deck at
  # ff, band 16, 0.3732 V stopped 0.2 ns into its first lag run, 2026-12-23), so a deck with a step
  # limit that stops is run once more at 0.8 of it
  limit=$(sed -n 's/^\.param max_step=\([0-9.]*\)p$/\1/p' "$folder/header.spice")
  if [ $status -eq 0 ] && [ -n "$limit" ] && grep -aq 'Timestep too small' "$folder/run.log"; then
    mv "$folder/run.log" "$folder/run.log.first"
    sed -i "s/^\.param max_step=.*/.param max_step=$(awk -v x="$limit" 'BEGIN { printf "%.4g", 0.8 * x }')p/" "$folder/header.spice"
    echo "note: $1 stopped with a time step too small and was run again at 0.8 of its step limit" >&2
    (cd "$SIGNOFF_DIR" && ngspice -b "$folder/deck.sp" > "$folder/run.log" 2>&1) || status=$?
  fi
  times > "$folder/times_after"
  model_cpu_between "$folder/times_before" "$folder/times_after" > "$folder/cpu_s"
  [ $status -eq 0 ] || fail "ngspice exit $status on $folder/deck.sp, see $folder/run.log"
  if grep -Eaq '^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error|Unable to open|Undefined parameter|Too (few|many) parameters|no such vector|not available' "$folder/run.log"; then
    grep -Ea 'Error|ERROR|Fatal|aborted|Timestep|Unable|Undefined|Too |no such|not available' "$folder/run.log" | head -5 >&2
    fail "ngspice error in $1, see $folder/run.log"
  fi
  grep -Eaq "$done" "$folder/run.log" || fail "$1 ended before '$done', see $folder/run.log"
  if [ -n "$end" ]; then
    reached=$(value_of end_time_reached "$folder/run.log")
    awk -v r="$reached" -v e="$end" 'BEGIN { exit !(r >= e * 0.9999) }' || fail "$1 stopped at $reached s before $end s, see $folder/run.log"
  fi
}

# Copy of TEMPLATE with each placeholder replaced, failing when one is not in it.
# Usage: model_template TEMPLATE OUTPUT [@NAME@=TEXT ...]
model_template() {
  local template=$1 output=$2 pair key
  shift 2
  cp "$template" "$output.new" && mv "$output.new" "$output"
  for pair in "$@"; do
    key=${pair%%=*}
    grep -q "$key" "$output" || fail "$template has no $key"
    awk -v key="$key" -v text="${pair#*=}" '{ while ((i = index($0, key)) > 0) $0 = substr($0, 1, i - 1) text substr($0, i + length(key)); print }' \
      "$output" > "$output.new" && mv "$output.new" "$output"
  done
}

# Number of a 'name = number' line, checked to be a finite number
model_number() {
  local v
  v=$(value_of "$1" "$2")
  awk -v x="$v" 'BEGIN { exit !(x == x + 0 && x != "") }' || fail "'$1' in $2 is not a number: $v"
  echo "$v"
}

# PRESETS AND FILTER
# Sets preset_low, preset_mid, preset_high, res_scale, cap_scale and filter_values.
model_presets() {
  model_deck presets "$root/benches/model_preset.sp"
  model_spice presets '^preset_done = 1'
  local log=$SIGNOFF_DIR/presets/run.log
  preset_low=$(model_number preset_low_v "$log")
  preset_mid=$(model_number preset_mid_v "$log")
  preset_high=$(model_number preset_high_v "$log")
  res_scale=$(model_number res_scale "$log")
  cap_scale=$(model_number cap_scale "$log")
  filter_values=$(sed -n 's/^filter = //p' "$log" | tail -n 1)
  echo "$filter_values" | awk 'NF != 5 { exit 1 } { for (i = 1; i <= 5; i++) if (!($i > 0)) exit 1 }' ||
    fail "no filter values in $log"
  awk -v l="$preset_low" -v m="$preset_mid" -v h="$preset_high" 'BEGIN { exit !(l < m && m < h) }' ||
    fail "presets out of order: $preset_low, $preset_mid, $preset_high V"
}

# The window ends and the presets, scaled with the supply. The top is the pump's compliance, 0.45 V at
# 0.665 V, which the model takes as the window's top, so that lock points up to the monitor's high
# threshold lie inside the measured rows at ff (0.497 V there, where the ring bench stops at 0.45 V).
model_controls() {
  awk -v vdd="$SIGNOFF_VDD" 'BEGIN { s = vdd / 0.70; printf "0.2 %.5f %.5f %.5f %.5f", 0.25 * s, 0.325 * s, 0.40 * s, 0.45 * vdd / 0.665 }'
}

# PUMP CURRENTS
# Up and down currents at every trim code, at the window ends and the mid preset. Writes icp.rows.
model_icp() {
  local mid top
  mid=$(model_controls | awk '{ print $3 }')
  top=$(model_controls | awk '{ print $5 }')
  model_template "$root/benches/model_pump.sp" "$SIGNOFF_DIR/model_pump.sp" "@POINT_TABLE@=0,0.2,1,$mid,2,$top" "@LAST_POINT@=2"
  model_deck pump "$SIGNOFF_DIR/model_pump.sp"
  model_spice pump '^pump_done = 1'
  awk '$1 == "icp" { print $2, $3, $4, $5 }' "$SIGNOFF_DIR/pump/run.log" > "$SIGNOFF_DIR/icp.rows"
  awk '
    NF != 4 || !($3 > 0) || !($4 > 0) { bad = 1 }
    { seen[$1 + 0]++ }
    END { for (t = 1; t <= 15; t++) if (seen[t] != 3) bad = 1; exit bad }' "$SIGNOFF_DIR/icp.rows" ||
    fail "pump currents incomplete or not positive, see $SIGNOFF_DIR/pump/run.log"
}

# KICK AND LEAKAGE
# Sets pump_leakage and kick_charge, at the measured mid preset.
model_kick() {
  model_deck kick "$root/benches/model_kick.sp" "vhold=$preset_mid"
  model_spice kick '^kick_return_c = ' 11e-9
  local log=$SIGNOFF_DIR/kick/run.log back
  pump_leakage=$(model_number pump_leakage_a "$log")
  kick_charge=$(model_number kick_charge_c "$log")
  back=$(model_number kick_return_c "$log")
  # Releasing must return the charge, within 2% of it
  awk -v k="$kick_charge" -v b="$back" 'BEGIN { exit !(k > 0 && b > 0.98 * k && b < 1.02 * k) }' ||
    fail "kick took $kick_charge C and its release returned $back C, see $log"
}

# RING TUNING
model_temperature_ends="-20 105"

# Folder name of the walk at TEMP, tuning_m20 for -20 C
model_walk_name() {
  echo "tuning_${1/-/m}"
}

# The ring bench's band walk, with the outer neighbour of the serving bands run at every point. With
# no arguments it runs at the corner's own temperature in tuning/ and writes tuning.csv, and with NAME
# and TEMP it runs in NAME/ on a copy of the corner's header at TEMP and writes NAME.csv. The rows are
# band,vctrl_v,frequency_hz. Usage: model_tuning [NAME TEMP]
model_tuning() {
  local name=${1:-tuning} template=$root/benches/model_tuning.sp header=$SIGNOFF_HEADER controls mid log stops repeats errors
  local folder=$SIGNOFF_DIR/${1:-tuning}
  controls=$(model_controls)
  mid=$(echo "$controls" | awk '{ print $3 }')
  mkdir -p "$folder"

  # Header at another temperature
  # Only the .temp line changes, so the walk sees the corner's models, supply and passives.
  if [ $# -gt 0 ]; then
    header=$folder/header.spice
    [ "$(grep -Eic '^\.temp[[:space:]]' "$SIGNOFF_HEADER")" -eq 1 ] || fail "$SIGNOFF_HEADER has no single .temp line to change for the walk at $2 C"
    sed -E "s/^\.[Tt][Ee][Mm][Pp][[:space:]].*/.temp $2/" "$SIGNOFF_HEADER" > "$header"
    grep -qx "\.temp $2" "$header" || fail "the header of the walk at $2 C has no .temp $2 line"
  fi

  # One operating point, band 16 at the mid preset, given to the walk as a nodeset
  {
    sed -n '1,/^\.control/p' "$template" | sed -e '$d' -e '/@NODESET@/d' -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|"
    echo ".control"
    echo "alter vband4 dc = $SIGNOFF_VDD"
    echo "alter vcontrol dc = $mid"
    echo "op"
    echo "set width = 200"
    echo "print all > $folder/operating_point.txt"
    echo ".endc"
    echo ".end"
  } > "$folder/operating_point.sp"
  (cd "$SIGNOFF_DIR" && ngspice -b "$folder/operating_point.sp" > "$folder/operating_point.log" 2>&1) || fail "no operating point for $name, see $folder/operating_point.log"
  if grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|DC solution failed' "$folder/operating_point.log"; then
    fail "no operating point for $name, see $folder/operating_point.log"
  fi
  awk '$2 == "=" && $1 !~ /#/ { print ".nodeset v(" $1 ")=" $3; n++ } END { exit n < 50 }' "$folder/operating_point.txt" \
    > "$folder/nodeset.spice" || fail "the operating point of $name has too few nodes"

  # Walk, with the ring bench's run lengths and steps
  sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@NODESET@|$folder/nodeset.spice|" -e "s|@CONTROLS@|$controls|" \
    -e "s|@LOW@|4.0|g" -e "s|@HIGH@|7.5|g" -e "s|@START@|4|g" -e "s|@PERIODS@|3|g" -e "s|@STEPS@|50|" \
    -e "s|@STEP_LIMIT@|5e-12|g" -e "s|@FIRST_LOW@|120e-12|" -e "s|@FIRST_HIGH@|260e-12|" \
    "$template" > "$folder/deck.sp"
  log=$folder/run.log
  times > "$folder/times_before"
  (cd "$SIGNOFF_DIR" && ngspice -b "$folder/deck.sp" > "$log" 2>&1) || fail "ngspice failed on $name, see $log"
  times > "$folder/times_after"
  model_cpu_between "$folder/times_before" "$folder/times_after" > "$folder/cpu_s"

  # A run that stops with a time step too small is repeated by the walk, so only unrepeated stops and
  # other errors fail here.
  stops=$(grep -c 'Timestep too small' "$log" || true)
  repeats=$(grep -c '^RETRY .*,aborted$' "$log" || true)
  [ "$stops" -eq "$repeats" ] || fail "$stops runs of $name stopped with a time step too small and $repeats were repeated, see $log"
  errors=$(grep -Ev 'Error: measure +(first|final) +when\(WHEN\) : out of interval|TRAN: +Timestep too small|^tran simulation\(s\) aborted' "$log" |
    grep -E '^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error|Unable to open|Undefined parameter|Too (few|many) parameters' || true)
  [ -z "$errors" ] || { echo "$errors" | head -5 >&2; fail "ngspice error in $name, see $log"; }
  grep -q '^WALK DONE' "$log" || fail "$name did not finish, see $log"

  # ROWS
  # Every band run must give one row at each point from a run that reached its end at 50 steps a
  # cycle or more, rise with vctrl, and be slower than the band before it at every point.
  grep -E '^(ROW|NEIGHBOUR) ' "$log" | sed -E 's/^(ROW|NEIGHBOUR) //' > "$folder/rows.csv"
  awk -F, -v controls="$controls" -v name="$name" '
    function key(band, vctrl) { return sprintf("%d,%.4f", band, vctrl) }
    {
      if (!($3 > 0)) { print "model: " name ": no frequency at band " $1 ", vctrl " $2 > "/dev/stderr"; bad = 1 }
      if ($5 < $6 * 0.9999) { print "model: " name ": tuning run at band " $1 ", vctrl " $2 " stopped at " $5 " s" > "/dev/stderr"; bad = 1 }
      if ($3 > 0 && $7 * $3 * 50 > 1.0001) { print "model: " name ": tuning run at band " $1 ", vctrl " $2 " took fewer than 50 steps a cycle" > "/dev/stderr"; bad = 1 }
      seen[key($1, $2)]++; f[key($1, $2)] = $3; run[$1 + 0] = 1
    }
    END {
      count = split(controls, level, " ")
      for (band = 0; band < 32; band++) {
        if (!(band in run)) continue
        for (i = 1; i <= count; i++) {
          if (seen[key(band, level[i])] != 1) { print "model: " name ": band " band ", vctrl " level[i] " has " seen[key(band, level[i])] + 0 " rows" > "/dev/stderr"; bad = 1 }
          if (i > 1 && !(f[key(band, level[i])] > f[key(band, level[i - 1])])) { print "model: " name ": band " band " does not speed up from " level[i - 1] " V" > "/dev/stderr"; bad = 1 }
          if ((band - 1) in run && !(f[key(band, level[i])] < f[key(band - 1, level[i])])) { print "model: " name ": band " band " is not slower than band " band - 1 " at " level[i] " V" > "/dev/stderr"; bad = 1 }
        }
        if (band > 0 && !((band - 1) in run) && prior) { print "model: " name ": the bands run are not contiguous at " band > "/dev/stderr"; bad = 1 }
        prior = 1
      }
      exit bad
    }' "$folder/rows.csv" || fail "incomplete rows from $name, see $log"
  sort -t, -k1,1n -k2,2n "$folder/rows.csv" | awk -F, '{ printf "%d,%.5f,%.6e\n", $1, $2, $3 }' > "$SIGNOFF_DIR/$name.csv"

  # The outer bands must lie outside 4.0 to 7.5 GHz, unless the walk ended at band 0 or 31
  awk -F, '
    NR == 1 || $1 < first { first = $1 } $1 > last { last = $1 }
    { f[$1 + 0, ++n[$1 + 0]] = $3 }
    END {
      if (first > 0 && !(f[first, 1] > 7.5e9)) exit 1
      if (last < 31 && !(f[last, n[last]] < 4.0e9)) exit 1
    }' "$SIGNOFF_DIR/$name.csv" || fail "the rows of $name do not end with a band outside 4.0 to 7.5 GHz on each side"
}

# Frequency of BAND at VCTRL on the monotone cubic through the band's rows (Fritsch-Carlson, as the model
# reads them), or the vctrl at FREQUENCY when the third argument is 'vctrl'.
# Usage: model_curve TUNING_CSV BAND VCTRL|FREQUENCY [vctrl]
model_curve() {
  awk -F, -v band="$2" -v x="$3" -v inverse="${4:-}" '
    $1 == band { n++; v[n] = $2; f[n] = $3 }
    function at(t,   i, h, s, a, b, c, d) {
      for (i = 1; i < n - 1 && t > v[i + 1]; i++) ;
      h = v[i + 1] - v[i]; s = (t - v[i]) / h
      a = 2 * s ^ 3 - 3 * s ^ 2 + 1; b = s ^ 3 - 2 * s ^ 2 + s; c = -2 * s ^ 3 + 3 * s ^ 2; d = s ^ 3 - s ^ 2
      return a * f[i] + b * h * m[i] + c * f[i + 1] + d * h * m[i + 1]
    }
    END {
      if (n < 2) exit 1
      for (i = 1; i < n; i++) secant[i] = (f[i + 1] - f[i]) / (v[i + 1] - v[i])
      m[1] = secant[1]; m[n] = secant[n - 1]
      for (i = 2; i < n; i++) {
        if (secant[i - 1] * secant[i] <= 0) { m[i] = 0; continue }
        w1 = 2 * (v[i + 1] - v[i]) + (v[i] - v[i - 1]); w2 = (v[i + 1] - v[i]) + 2 * (v[i] - v[i - 1])
        m[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i])
      }
      if (inverse != "vctrl") { printf "%.6e\n", at(x); exit }
      if (x < f[1] || x > f[n]) exit 1
      low = v[1]; high = v[n]
      for (k = 0; k < 60; k++) { mid = (low + high) / 2; if (at(mid) < x) low = mid; else high = mid }
      printf "%.6f\n", (low + high) / 2
    }' "$1"
}

# LOCK POINT NEAR 6.0 GHZ
# Band b is taken when its count at the measured mid preset is at most 63 and band b-1 counts at least
# 64 (64-cycle window, count = 64 f / (N fref)), and vctrl where the band's curve meets N fref. Sets
# lock_band, lock_vctrl and lock_hz.
model_lock_point() {
  local tuning=$SIGNOFF_DIR/tuning.csv band counts=""
  for band in $(cut -d, -f1 "$tuning" | sort -un); do
    counts="$counts $band $(awk -v f="$(model_curve "$tuning" "$band" "$preset_mid")" -v target="$model_target_hz" 'BEGIN { print int(64 * f / target) }')"
  done
  lock_band=$(echo "$counts" | awk '{
      for (i = 1; i < NF; i += 2) count[$i] = $(i + 1)
      for (b = 1; b < 32; b++) if ((b in count) && ((b - 1) in count) && count[b] <= 63 && count[b - 1] >= 64) { print b; exit }
      exit 1
    }') || fail "no band of the tuning rows meets the band rule at $model_target_hz Hz"
  lock_vctrl=$(model_curve "$tuning" "$lock_band" "$model_target_hz" vctrl) || fail "band $lock_band does not reach $model_target_hz Hz in the window"
  lock_hz=$(model_curve "$tuning" "$lock_band" "$lock_vctrl")
}

# Half a 64-cycle count in vctrl at the steepest Kvco/f above the mid preset of every band run, in V
model_count_tolerance() {
  awk -F, -v mid="$(model_controls | awk '{ print $3 }')" '
    { band = $1 + 0; n[band]++; v[band, n[band]] = $2; f[band, n[band]] = $3 }
    END {
      for (band in n) for (i = 2; i <= n[band]; i++) {
        if (v[band, i - 1] < mid - 1e-6) continue
        k = (f[band, i] - f[band, i - 1]) / (v[band, i] - v[band, i - 1]) / ((f[band, i] + f[band, i - 1]) / 2)
        if (k > steepest) steepest = k
      }
      if (!(steepest > 0)) exit 1
      printf "%.6e\n", 1 / (128 * steepest)
    }' "$SIGNOFF_DIR/tuning.csv" || fail "no slope above the mid preset in the tuning rows"
}

# WINDOW MONITOR
# Both thresholds of the nominal vctrl_monitor at the corner, bisected on a DC vc1 that mon_clk
# samples. Sets monitor_low and monitor_high in V.
model_monitor() {
  local log=$SIGNOFF_DIR/monitor/run.log
  model_deck monitor "$root/benches/model_monitor.sp"
  model_spice monitor '^monitor_done = 1'
  monitor_low=$(model_number monitor_low_v "$log")
  monitor_high=$(model_number monitor_high_v "$log")
  awk -v l="$monitor_low" -v h="$monitor_high" 'BEGIN { exit !(l > 0.2 && h > l) }' ||
    fail "monitor thresholds $monitor_low and $monitor_high V out of order, see $log"
}

# PRESET SETTLING
# The preset deck's three changes (lock points 65 mV above and below the mid preset to the mid preset,
# and low to high), each run to 160 ns at a 250 ps step limit. Sets preset_settle in s.
model_preset_settle() {
  local tolerance name codes worst=0 settle
  tolerance=$(model_count_tolerance)
  awk '
    /^\.include @ROOT@\/spice\// { if (!done) print ".include @NETLIST@"; done = 1; next }
    /^tran 1p 420n 0 50p$/ { print "tran 1p 160n 0 250p"; cut++; next }
    /^let tolerance = / { print "let tolerance = @TOLERANCE@"; cut++; next }
    { gsub(/at=419n/, "at=159n"); gsub(/to=420n/, "to=160n"); print }
    END { exit cut != 2 }' "$root/benches/preset_settle.sp" > "$SIGNOFF_DIR/model_preset_settle.sp" ||
    fail "benches/preset_settle.sp has no tran or tolerance line to cut"
  model_template "$SIGNOFF_DIR/model_preset_settle.sp" "$SIGNOFF_DIR/model_preset_settle.sp" "@TOLERANCE@=$tolerance"
  for name in $preset_settle_cases; do
    codes=$(preset_settle_codes "$name")
    model_deck "settle_$name" "$SIGNOFF_DIR/model_preset_settle.sp" $codes
    model_spice "settle_$name" '^settle_done = 1'
    settle=$(model_number settle_ns "$SIGNOFF_DIR/settle_$name/run.log")
    # A run that ends outside the band reads 1000 ns
    awk -v s="$settle" 'BEGIN { exit !(s > 0 && s < 140) }' || fail "vctrl did not settle after the $name change, see $SIGNOFF_DIR/settle_$name/run.log"
    worst=$(awk -v a="$worst" -v b="$settle" 'BEGIN { print (b > a) ? b : a }')
  done
  preset_settle=$(awk -v w="$worst" 'BEGIN { printf "%.6e", w * 1e-9 }')
  settle_tolerance=$tolerance
}

# DETECTOR
# Divider source with one rising edge a cycle, OFFSET_PS after the reference edge of that cycle, and
# guard corners around every reference edge. Usage: model_clocks OFFSET_PS ...
model_clocks() {
  echo "$*" | awk '{
    printf "vdiv_src div0 0 pwl(0 0"
    for (k = 0; k < NF; k++) {
      o = $(k + 1) * 1e-12; t = 1e-9 + k * 4e-9
      printf "\n+ %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0", t + o, t + o + 20e-12, t + 2e-9 + o, t + 2.02e-9 + o
    }
    print ")"
    printf "vguard guard 0 pwl(0 0"
    level = 1
    for (k = 0; k <= NF; k++) {
      t = 1e-9 + k * 4e-9
      split("-60 -30 -10 10 30 50 80 120 1960 2040", corner, " ")
      for (c = 1; c <= 10; c++) { printf "\n+ %.5e %d", t + corner[c] * 1e-12, level; level = 1 - level }
    }
    print ")"
  }'
}

# One detector run. Usage: model_detector_run NAME OFFSET_PS ...; writes NAME.cycles
model_detector_run() {
  local name=$1 cycles
  shift
  cycles=$#
  model_clocks "$@" > "$SIGNOFF_DIR/$name.clocks"
  model_template "$root/benches/model_detector.sp" "$SIGNOFF_DIR/$name.sp" "@CLOCKS@=$SIGNOFF_DIR/$name.clocks"
  model_deck "$name" "$SIGNOFF_DIR/$name.sp" "vcp=$preset_mid" "cycles=$cycles"
  model_spice "$name" '^end_time_reached = ' "$(awk -v n="$cycles" 'BEGIN { print 3e-9 + 4e-9 * n }')"
  awk '$1 == "cycle"' "$SIGNOFF_DIR/$name/run.log" > "$SIGNOFF_DIR/$name.cycles"
  [ "$(wc -l < "$SIGNOFF_DIR/$name.cycles")" -eq "$cycles" ] || fail "$name gave no line for every cycle"
  # Every flag reading must be a clean level that holds to the next falling reference edge
  awk '{ if (!(($12 > 0.9 && $14 > 0.9) || ($12 < 0.1 && $14 < 0.1))) exit 1 }' "$SIGNOFF_DIR/$name.cycles" ||
    fail "an undecided phase-lock flag in $name, see $SIGNOFF_DIR/$name.cycles"
}

# Bracket of one side's threshold from its readings, lines of |error| in ps and 1 for locked. Prints
# 'LOCKED_PS UNLOCKED_PS' for the last locked and first unlocked reading, or 'up' or 'down' when all
# read alike, or 'reversed' when the flag does not change once with the error.
# Usage: model_flag_side READINGS
model_flag_side() {
  sort -g "$1" | awk '
    { n++; error[n] = $1; locked[n] = $2 }
    END {
      for (i = 2; i <= n; i++) if (locked[i] && !locked[i - 1]) { print "reversed"; exit }
      if (locked[n]) { print "up"; exit }
      if (!locked[1]) { print "down"; exit }
      for (i = 2; i <= n; i++) if (!locked[i]) { print error[i - 1], error[i]; exit }
    }'
}

# Readings of one side from a flag run's cycles FIRST to LAST, appended to READINGS
# Usage: model_flag_readings CYCLES FIRST LAST READINGS
model_flag_readings() {
  awk -v first="$2" -v last="$3" '$2 >= first && $2 <= last { printf "%s %d\n", ($4 < 0 ? -$4 : $4), ($12 > 0.5) }' "$1" >> "$4"
}

# Reset pulse, balance point and flag thresholds at trim 8 with the pump output held at the mid preset.
# The first run gives the reset pulse with coincident edges and the charge and the flag's race margin
# 4 ps either side of coincidence. The charge carried from one cycle into the next was under 1e-4 fC
# (tt, 2026-12-23), so each offset runs one cycle. The flag flips only once the delayed leading edge
# leads the lagging edge's clock by a third of the reset pulse or so (11.5 of 37.3 ps at tt, 17.5 of
# 50.1 ps at ss), because flop A's master is slow to take it. The flag runs read each side 3 ps either
# side of that guess beyond the zero-margin threshold, and move the three by 9 ps while all read alike,
# three runs at most, before a last run inside the bracket. Sets pfd_reset, pfd_balance, threshold_early
# and threshold_late.
model_detector() {
  local log early late attempt side result
  model_detector_run detector_balance 0 -4 4
  log=$SIGNOFF_DIR/detector_balance.cycles
  pfd_reset=$(awk '$2 == 0 { printf "%.6e", $8 * 1e-12 }' "$log")
  # Zero charge between the two neighbouring offsets that bracket it. The charge bends near coincidence,
  # where both sources overlap, so the pair across -4 and 4 ps read 0.13 ps off at tt.
  pfd_balance=$(awk '
    { e[$2] = $4; q[$2] = $6 }
    END {
      if (q[1] <= 0 && q[0] > 0) { a = 1; b = 0 } else if (q[0] <= 0 && q[2] > 0) { a = 0; b = 2 } else exit 1
      printf "%.6e", (e[a] - q[a] * (e[b] - e[a]) / (q[b] - q[a])) * 1e-12
    }' "$log") || fail "the charges 4 ps either side of coincidence do not bracket zero, see $log"
  awk '$12 < 0.5 { exit 1 }' "$log" || fail "the phase-lock flag is not set within 4 ps, see $log"
  # A margin of 1e6 means the ramp did not trip within that cycle's leading-edge pulse, so the search
  # starts 3 ps beyond the pulse (res_scale 1.2 at ff puts the threshold near 38 ps, past a 31 ps pulse)
  early=$(awk '$2 == 0 { lead = $8 / 3 } $2 == 1 { printf "%.2f", $10 < 1e5 ? -$4 + $10 + lead : -$4 + $8 + 3 }' "$log")
  late=$(awk '$2 == 0 { lead = $8 / 3 } $2 == 2 { printf "%.2f", $10 < 1e5 ? $4 + $10 + lead : $4 + $8 + 3 }' "$log")
  awk -v a="$early" -v b="$late" 'BEGIN { exit !(a > 3 && a < 100 && b > 3 && b < 100) }' ||
    fail "the flag race margins give thresholds near $early and $late ps, see $log"

  local -A start=([early]=$early [late]=$late) bracket=()
  : > "$SIGNOFF_DIR/flag_early.readings"
  : > "$SIGNOFF_DIR/flag_late.readings"
  for attempt in 1 2 3; do
    model_detector_run "detector_flag$attempt" 0 \
      $(awk -v t="${start[early]}" 'BEGIN { printf "%.2f %.2f %.2f", -(t - 3), -t, -(t + 3) }') \
      $(awk -v t="${start[late]}" 'BEGIN { printf "%.2f %.2f %.2f", t - 3, t, t + 3 }')
    log=$SIGNOFF_DIR/detector_flag$attempt.cycles
    model_flag_readings "$log" 1 3 "$SIGNOFF_DIR/flag_early.readings"
    model_flag_readings "$log" 4 6 "$SIGNOFF_DIR/flag_late.readings"
    for side in early late; do
      [ -z "${bracket[$side]:-}" ] || continue
      result=$(model_flag_side "$SIGNOFF_DIR/flag_$side.readings")
      case $result in
        up) start[$side]=$(awk -v t="${start[$side]}" 'BEGIN { print t + 9 }') ;;
        down) start[$side]=$(awk -v t="${start[$side]}" 'BEGIN { print t - 9 }') ;;
        reversed|"") fail "the $side flag readings do not change once with the error, see $SIGNOFF_DIR/flag_$side.readings" ;;
        *) bracket[$side]=$result ;;
      esac
    done
    [ -z "${bracket[early]:-}" ] || [ -z "${bracket[late]:-}" ] || break
  done
  [ -n "${bracket[early]:-}" ] && [ -n "${bracket[late]:-}" ] || fail "the flag thresholds were not bracketed in three runs, see $SIGNOFF_DIR/detector_flag*.cycles"

  # One more run reads each bracket at its thirds, so that the threshold is known to half a ps
  model_detector_run detector_flag_fine 0 \
    $(echo "${bracket[early]}" | awk '{ d = ($2 - $1) / 3; printf "%.2f %.2f", -($1 + d), -($1 + 2 * d) }') \
    $(echo "${bracket[late]}" | awk '{ d = ($2 - $1) / 3; printf "%.2f %.2f", $1 + d, $1 + 2 * d }')
  log=$SIGNOFF_DIR/detector_flag_fine.cycles
  model_flag_readings "$log" 1 2 "$SIGNOFF_DIR/flag_early.readings"
  model_flag_readings "$log" 3 4 "$SIGNOFF_DIR/flag_late.readings"
  for side in early late; do
    result=$(model_flag_side "$SIGNOFF_DIR/flag_$side.readings")
    case $result in
      *" "*) ;;
      *) fail "the $side flag readings do not change once with the error, see $SIGNOFF_DIR/flag_$side.readings" ;;
    esac
    bracket[$side]=$(echo "$result" | awk '{ printf "%.6e", ($1 + $2) / 2e12 }')
  done
  threshold_early=${bracket[early]}
  threshold_late=${bracket[late]}
}

# INJECTION
# Free-running ring at the lock point, one pulse at each lag, the pulse's own timing and the paths.
# Sets the injection figures and writes injection.rows.
model_injection() {
  local log period late stop late_stop
  period=$(awk -v f="$lock_hz" 'BEGIN { print 1 / f }')
  # The free run reads its falls from 0.45 ns and takes its own pulse after the last of them. The lag
  # runs end one period after the fall that gives the advance.
  late=$(awk -v p="$period" -v k=$model_advance_fall 'BEGIN { printf "%.4e", 0.45e-9 + (k + 1.5) * p + 0.05e-9 }')
  late_stop=$(awk -v t="$late" 'BEGIN { printf "%.4e", t + 0.3e-9 }')
  stop=$(awk -v p="$period" -v k=$model_advance_fall 'BEGIN { printf "%.4e", 0.45e-9 + 0.1e-9 + (k + 0.5) * p }')
  model_template "$root/benches/model_injection.sp" "$SIGNOFF_DIR/model_injection.sp" "@FALLS@=$model_advance_fall" "@LAGS@=$model_lags"
  model_deck injection "$SIGNOFF_DIR/model_injection.sp" "code=$lock_band" "vc=$lock_vctrl" "ref_at=0.45n" \
    "late_at=$late" "stop=$stop" "late_stop=$late_stop" "max_step=2p"
  model_spice injection '^end_time_reached = ' "$stop"
  log=$SIGNOFF_DIR/injection/run.log
  awk -v s="$late_stop" '$1 == "free_reached" && !($3 >= s * 0.9999) { exit 1 }' "$log" || fail "the free run stopped early, see $log"
  free_hz=$(model_number free_f_hz "$log")
  inj_pulse=$(model_number inj_pulse_s "$log")
  inj_seen_delay=$(model_number inj_seen_delay_s "$log")
  ref_inj_delay=$(model_number ref_inj_delay_s "$log")
  ref_pfd_delay=$(model_number ref_pfd_delay_s "$log")
  retimer_cycles=$(model_number retimer_clock_cycles "$log")
  retimer_delay=$(model_number retimer_delay_s "$log")
  path_mismatch=$(model_number path_mismatch_s "$log")
  awk -v k="advance_$model_advance_fall" -v lags="$model_lags" '
    $1 == "prc" { for (i = 2; i < NF; i++) if ($i == k) { printf "%.6e %.6e\n", $5 * 1e-12, $(i + 1) * 1e-12; n++ } }
    END { exit n != split(lags, l, " ") }' "$log" > "$SIGNOFF_DIR/injection.rows" || fail "no advance at every lag, see $log"
  # Each pulse must sit within 1 ps of its lag
  awk '$1 == "prc" { d = $3 - $5; if (d < -1 || d > 1) exit 1 }' "$log" || fail "a pulse was placed more than 1 ps from its lag, see $log"
  model_beta=$(awk '$1 == "prc" && $3 == -5 { a = $0 } $1 == "prc" && $3 == 5 { b = $0 }
    END { split(a, x, " "); split(b, y, " "); for (i = 2; i < length(x); i++) if (x[i] ~ /^advance_/) printf "%.4f", (y[i + 1] - x[i + 1]) / (y[5] - x[5]) }' "$log")
}

# Stops a background job and every process below it, by process id
model_stop_tree() {
  local child
  for child in $(pgrep -P "$1" 2> /dev/null); do model_stop_tree "$child"; done
  kill "$1" 2> /dev/null || true
}

# PARAMETER FILE
# Every block row of the parameter file. Usage: model_block_rows FILE FIRST_LINE
model_block_rows() {
  local file=$1 first=$2 tuning_job status=0 name temp job jobs="" walks=""

  # The tuning walk and the injection runs at its lock point run beside the other blocks, once the
  # presets are known.
  model_presets
  (
    model_tuning
    model_lock_point
    echo "$lock_band $lock_vctrl $lock_hz" > "$SIGNOFF_DIR/lock_point.txt"
    model_injection
    for name in free_hz inj_pulse inj_seen_delay ref_inj_delay ref_pfd_delay retimer_cycles retimer_delay path_mismatch model_beta; do
      echo "$name=${!name}"
    done > "$SIGNOFF_DIR/injection.values"
  ) &
  tuning_job=$!
  jobs=$tuning_job

  # Walks at the other temperature ends
  for temp in $model_temperature_ends; do
    awk -v a="$temp" -v b="$SIGNOFF_TEMP" 'BEGIN { exit !(a == b) }' && continue
    name=$(model_walk_name "$temp")
    model_tuning "$name" "$temp" &
    jobs="$jobs $!"
    walks="$walks $temp:$SIGNOFF_DIR/$name.csv"
  done

  # A failure below must not leave a walk running
  trap "for job in $jobs; do model_stop_tree \$job; done" EXIT
  model_icp
  model_kick
  model_detector
  model_monitor
  wait $tuning_job || status=$?
  [ $status -eq 0 ] || fail "the tuning walk or the injection runs failed"
  for job in ${jobs#"$tuning_job"}; do
    wait "$job" || status=$?
  done
  trap - EXIT
  [ $status -eq 0 ] || fail "a tuning walk at another temperature end failed"
  read -r lock_band lock_vctrl lock_hz < "$SIGNOFF_DIR/lock_point.txt"
  # shellcheck source=/dev/null
  source "$SIGNOFF_DIR/injection.values"
  model_preset_settle

  model_write_rows "$file" "$first" "$SIGNOFF_DIR/tuning.csv" "ring with its core loads, lock point near 6 GHz at band $lock_band, $lock_vctrl V" $walks
}

# The parameter file's block rows from the measured values, the ring's rows from TUNING_CSV (band,
# vctrl, frequency in Hz), and tuning_at rows from each TEMP:CSV of the walks at other temperatures.
# Usage: model_write_rows FILE FIRST_LINE TUNING_CSV RING_NOTE [TEMP:CSV ...]
model_write_rows() {
  local walk
  {
    echo "$2"
    echo "corner = $SIGNOFF_CORNER"
    echo "vdd_v = $SIGNOFF_VDD"
    echo "temp_c = $SIGNOFF_TEMP"
    echo "res_scale = $res_scale"
    echo "cap_scale = $cap_scale"
    echo "fref_hz = $model_fref_hz"
    echo "filter = $filter_values"
    echo "# $4"
    awk -F, '{ printf "tuning = %d %.5f %.6e\n", $1, $2, $3 }' "$3"
    for walk in "${@:5}"; do
      echo "# the same ring at ${walk%%:*} C, walked on the corner's header with only its .temp changed"
      awk -F, -v temp="${walk%%:*}" '{ printf "tuning_at = %s %d %.5f %.6e\n", temp, $1, $2, $3 }' "${walk#*:}"
    done
    echo "preset = $preset_low $preset_mid $preset_high"
    echo "# settled within $settle_tolerance V, half a count at the steepest slope above the mid preset"
    echo "preset_settle_s = $preset_settle"
    # The loop bench's in-situ rows carry no monitor, which its step runs do not read
    if [ -n "${monitor_low:-}" ]; then
      echo "# vctrl_monitor's thresholds on vc1, nominal devices"
      echo "monitor = $monitor_low $monitor_high"
    fi
    awk '{ printf "icp = %d %.5f %.6e %.6e\n", $1, $2, $3, $4 }' "$SIGNOFF_DIR/icp.rows"
    echo "pump_leakage_a = $pump_leakage"
    echo "kick_charge_c = $kick_charge"
    echo "pfd_reset_s = $pfd_reset"
    echo "pfd_balance_s = $pfd_balance"
    echo "pfd_lock_threshold_s = $threshold_early $threshold_late"
    echo "# advance read at the ${model_advance_fall}th n1 fall after the pulse, beta $model_beta from the lags of -5 and 5 ps"
    awk '{ print "injection = " $1 " " $2 }' "$SIGNOFF_DIR/injection.rows"
    echo "inj_pulse_s = $inj_pulse"
    echo "inj_seen_delay_s = $inj_seen_delay"
    echo "ref_inj_delay_s = $ref_inj_delay"
    echo "ref_pfd_delay_s = $ref_pfd_delay"
    echo "retimer_clock_cycles = $retimer_cycles"
    echo "retimer_delay_s = $retimer_delay"
    echo "path_mismatch = $free_hz $path_mismatch"
  } > "$1"
}

# The block rows that the loop bench's model step runs read, at that bench's BAND and VCTRL, with
# the ring's rows from its in-situ law of the band (LAW: vctrl and Hz a line) in place of the tuning
# walk. Usage: model_step_blocks FILE FIRST_LINE BAND VCTRL LAW
model_step_blocks() {
  local file=$1 first=$2 law=$5
  lock_band=$3 lock_vctrl=$4
  lock_hz=$(awk -v x="$lock_vctrl" '{ v[NR] = $1; f[NR] = $2 } END {
      for (i = 1; i < NR; i++) if (x >= v[i] && x <= v[i + 1]) { printf "%.6e", f[i] + (f[i + 1] - f[i]) * (x - v[i]) / (v[i + 1] - v[i]); exit }
      exit 1 }' "$law") || fail "vctrl $lock_vctrl lies outside the law $law"
  # The preset's settling tolerance reads the slope from tuning.csv
  awk -v b="$lock_band" '{ printf "%d,%.5f,%.6e\n", b, $1, $2 }' "$law" > "$SIGNOFF_DIR/tuning.csv"
  model_presets
  model_icp
  model_kick
  model_detector
  model_injection
  model_preset_settle
  model_write_rows "$file" "$first" "$SIGNOFF_DIR/tuning.csv" "whole core in situ, the loop bench's law of band $lock_band"
}

# The noise rows of benches/lib/model_noise.sh at the lock point appended to FILE, and the model's own
# check of the whole file. Usage: model_append_noise FILE
model_append_noise() {
  local file=$1
  [ -f "$root/benches/lib/model_noise.sh" ] || fail "benches/lib/model_noise.sh is missing, so the noise rows cannot be measured"
  [ -x "$root/build/bin/ashvel_model" ] || fail "build/bin/ashvel_model is missing (run make build)"
  # shellcheck source=/dev/null
  source "$root/benches/lib/model_noise.sh"
  model_noise_rows "$lock_band" "$lock_vctrl" > "$file.noise" || fail "the noise rows failed"
  grep -q . "$file.noise" || fail "the noise rows are empty"
  cat "$file.noise" >> "$file"
  "$root/build/bin/ashvel_model" params "$file" > "$file.check" || fail "build/bin/ashvel_model does not accept $file"
}
