#!/usr/bin/env bash
# Balance point of the detector and pump over the vctrl window, and the pump's DC currents.
# Usage: tools/pump_balance.sh RUN_FOLDER [tt|ss|ff ...]
# PUMP_CELLS names another folder of pfd.sp, charge_pump.sp and cp_bias.sp to compare a candidate,
# and PUMP_VCP a shorter list of output voltages.
# PUMP_SEEDS (a list of seeds) replaces the sweep by the balance point of each mismatch seed at one vcp
# near the lock point (0.32, 0.35 and 0.34 V at tt, ss and ff unless PUMP_VCP is given), and prints
# |mean| + 3 sigma over the seeds. PUMP_MISMATCH_CELLS narrows the cells that take the threshold offset
# (pfd charge_pump cp_bias by default).
set -euo pipefail

[ $# -ge 1 ] || { echo "usage: tools/pump_balance.sh RUN_FOLDER [tt|ss|ff ...]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
shift
corners=${*:-tt ss ff}
cells=${PUMP_CELLS:-$root/spice}
cells=$(cd "$cells" && pwd)
for cell in pfd charge_pump cp_bias; do
  [ -f "$cells/$cell.sp" ] || { echo "pump_balance: no $cells/$cell.sp" >&2; exit 2; }
done
command -v ngspice > /dev/null || { echo "pump_balance: ngspice not found" >&2; exit 2; }
seeds=${PUMP_SEEDS:-}
measure=$root/build/bin/ashvel_measure
if [ -n "$seeds" ]; then
  [ -x "$measure" ] || { echo "pump_balance: $measure is missing (run make build)" >&2; exit 2; }
  for seed in $seeds; do
    [[ $seed =~ ^[0-9]+$ ]] || { echo "pump_balance: seed '$seed' is not a whole number" >&2; exit 2; }
  done
fi

vcp_values=${PUMP_VCP:-0.20 0.25 0.30 0.35 0.40 0.45}
offsets_ps="-4 0 4 8 12"  # divider offsets of the measured cycles 2, 4, 6, 8 and 10 of the deck

# Mismatch runs: cycle 0 settles, then two offsets 8 ps apart for two cycles each. A seed whose balance
# point lies outside them is run again with the pair placed around its estimate.
seed_cycles=5
seed_step_ps=8
seed_threshold_sigma_mv=25
lock_vcp() {
  case $1 in tt) echo 0.32 ;; ss) echo 0.35 ;; ff) echo 0.34 ;; esac
}

fail() { echo "pump_balance: $*" >&2; exit 1; }

# Run one deck at a corner; fail unless its analysis reached its end.
# Usage: run_deck CORNER DECK FOLDER END_NAME END_VALUE [param=value ...]
run_deck() {
  local corner=$1 deck=$2 folder=$3 name=$4 end=$5 reached
  shift 5
  "$root/tools/spice_run.sh" "$corner" "$deck" "$folder" "$@" > /dev/null 2> "$folder.err" \
    || { cat "$folder.err" >&2; return 1; }
  reached=$(sed -n "s/^$name = //p" "$folder/run.log" | tail -n 1)
  [ -n "$reached" ] || { echo "pump_balance: no $name in $folder/run.log" >&2; return 1; }
  awk -v r="$reached" -v e="$end" 'BEGIN { exit !(r >= e * 0.9999) }' \
    || { echo "pump_balance: $folder stopped at $reached" >&2; return 1; }
}

value() {
  local v
  v=$(sed -n "s/^$1 *= *\([-+0-9.eE]*\).*/\1/p" "$2" | tail -n 1)
  [ -n "$v" ] || fail "no value '$1' in $2"
  echo "$v"
}

# JOBS
# Two ngspice runs at a time, because the machine is shared.
jobs_file=$run/jobs.txt
: > "$jobs_file"
sed "s|@ROOT@/spice/|$cells/|" "$root/benches/pump_balance.sp" > "$run/pump_balance.sp"
for corner in $corners; do
  case $corner in tt|ss|ff) ;; *) fail "unknown corner '$corner'" ;; esac
  if [ -n "$seeds" ]; then
    for vcp in ${PUMP_VCP:-$(lock_vcp "$corner")}; do
      for seed in $seeds; do
        echo "seed $corner $vcp $seed" >> "$jobs_file"
      done
    done
    continue
  fi
  for vcp in $vcp_values; do
    echo "balance $corner $vcp -" >> "$jobs_file"
  done
  echo "dc $corner - -" >> "$jobs_file"
  echo "leakage $corner - -" >> "$jobs_file"
done

# MISMATCH DRAWS
# One copy of the three cells a seed, shared by every corner. The draw of a device depends on the seed
# and on its cell and device name alone.
mismatch_cells=${PUMP_MISMATCH_CELLS:-pfd charge_pump cp_bias}
for cell in $mismatch_cells; do
  case $cell in pfd|charge_pump|cp_bias) ;; *) fail "no cell '$cell' in the bench" ;; esac
done
for seed in $seeds; do
  mkdir -p "$run/cells_seed_$seed"
  for cell in pfd charge_pump cp_bias; do
    if [[ " $mismatch_cells " != *" $cell "* ]]; then
      cp "$cells/$cell.sp" "$run/cells_seed_$seed/$cell.sp"
      continue
    fi
    "$measure" mismatch --seed "$seed" --cells "$cell" --sigma-mv $seed_threshold_sigma_mv \
      --output "$run/cells_seed_$seed/$cell.sp" "$cells/$cell.sp" > "$run/cells_seed_$seed/$cell.figures" ||
      fail "mismatch draw of $cell for seed $seed failed"
  done
done

# DC DECK
# Up and down copies each with its own bias and switches held on, and a copy with the pump disabled
# and its inputs idle, all on one swept output voltage.
cat > "$run/pump_dc.sp" <<DECK
pump DC currents and leakage against the output voltage
.include @HEADER@
.include $cells/charge_pump.sp
.include $cells/cp_bias.sp
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
rbias high bias_en 10k
ron high pump_on 10k
roff 0 pump_off 10k
rkick 0 pump_kick 10k
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 high trim3 10k
rhigh_a high in_high 10k
rlow_a 0 in_low 10k
vsweep vcp 0 0.325

* UP COPY
xbias_up bias_en pbias_up nbias_up refbias_up flagbias_up vdd 0 cp_bias
xpump_up in_high in_low in_low in_high pump_on pump_kick trim0 trim1 trim2 trim3 pbias_up nbias_up out_up kick_up vdd 0 charge_pump
vout_up out_up vcp 0
vkick_up kick_up vcp 0

* DOWN COPY
xbias_dn bias_en pbias_dn nbias_dn refbias_dn flagbias_dn vdd 0 cp_bias
xpump_dn in_low in_high in_high in_low pump_on pump_kick trim0 trim1 trim2 trim3 pbias_dn nbias_dn out_dn kick_dn vdd 0 charge_pump
vout_dn out_dn vcp 0
vkick_dn kick_dn vcp 0

* DISABLED COPY
xbias_off bias_en pbias_off nbias_off refbias_off flagbias_off vdd 0 cp_bias
xpump_off in_low in_high in_low in_high pump_off pump_kick trim0 trim1 trim2 trim3 pbias_off nbias_off out_off kick_off vdd 0 charge_pump
vout_off out_off vcp 0
vkick_off kick_off vcp 0

.options rshunt=1e12
.control
set noaskquit
dc vsweep 0.20 0.45 0.01
let i_up = i(vout_up)
let i_dn = -i(vout_dn)
let i_off = i(vout_off)
let mismatch = 200*(i_up - i_dn)/(i_up + i_dn)
let worst = vecmax(abs(mismatch))
let leakage = vecmax(abs(i_off))
meas dc up_325 find i_up at=0.325
meas dc dn_325 find i_dn at=0.325
let icp_ua = (up_325 + dn_325)/2*1e6
let worst_at = 0
let k = 0
while k < length(mismatch)
  if abs(mismatch[k]) >= worst
    let worst_at = v(vcp)[k]
  end
  let k = k + 1
end
let up_ua = up_325*1e6
let dn_ua = dn_325*1e6
let leakage_na = leakage*1e9
let sweep_end = v(vcp)[length(mismatch)-1]
echo "icp_ua = \$&icp_ua"
echo "up_ua = \$&up_ua"
echo "dn_ua = \$&dn_ua"
echo "mismatch_pct = \$&worst"
echo "mismatch_at_v = \$&worst_at"
echo "leakage_na = \$&leakage_na"
print v(vcp) i_up i_dn mismatch i_off
echo "sweep_end = \$&sweep_end"
.endc
.end
DECK

# Next step of the search for zero charge over the points 'offset_ps charge_fc' found so far. The
# charge rises with the divider offset. Prints 'found BALANCE_PS SLOPE_UA' when two points at most
# one step apart bracket zero, or 'next FIRST_OFFSET_PS' for a run around the estimate from the
# nearest points.
seed_search() {
  awk -v s=$seed_step_ps '
    { offset[NR] = $1; charge[NR] = $2 }
    END {
      below = above = 0
      for (i = 1; i <= NR; i++) {
        if (charge[i] <= 0 && (!below || offset[i] > offset[below])) below = i
        if (charge[i] > 0 && (!above || offset[i] < offset[above])) above = i
      }
      if (below && above) {
        slope = (charge[above] - charge[below]) / (offset[above] - offset[below])
        x = offset[below] - charge[below] / slope
        if (offset[above] - offset[below] <= s) {
          printf "found %.3f %.3f\n", x, slope * 1e3; exit
        }
      } else {
        a = NR - 1; b = NR
        slope = (charge[b] - charge[a]) / (offset[b] - offset[a])
        if (slope <= 0) { print "no_slope"; exit }
        x = offset[a] - charge[a] / slope
      }
      first = (x >= 0 ? int(x + 0.5) : -int(-x + 0.5)) - s / 2
      if (first < -300 || first > 300) { printf "beyond %d\n", first; exit }
      printf "next %d\n", first
    }' "$1"
}

# One seed at one corner and vcp. Up to four runs of two offsets each, after which the seed is
# reported as unresolved. The operating point of some seeds fails from the detector's start values and
# of others without them, so a run whose operating point fails is repeated once without them.
run_seed() {
  local corner=$1 vcp=$2 seed=$3 name folder first=-4 attempt step dump deck
  name=seed_${corner}_${vcp}_$seed
  sed "s|@ROOT@/spice/|$run/cells_seed_$seed/|" "$root/benches/pump_balance.sp" > "$run/$name.sp"
  sed '/^\.nodeset/d' "$run/$name.sp" > "$run/${name}_plain.sp"
  deck=$run/$name.sp
  : > "$run/$name.points"
  for attempt in 1 2 3 4; do
    folder=$run/${name}_run$attempt
    if ! run_deck "$corner" "$deck" "$folder" end_time_reached \
        "$(awk -v n=$seed_cycles 'BEGIN { print 0.6e-9 + n * 4e-9 }')" \
        "vcp=$vcp" cycles=$seed_cycles first_offset=${first}p offset_step=${seed_step_ps}p 2> "$folder.failed"; then
      grep -q 'operating point could not be simulated' "$folder/run.log" && [ "$deck" = "$run/$name.sp" ] ||
        { cat "$folder.failed" >&2; return 1; }
      echo "pump_balance: seed $seed at $corner, $vcp V: no operating point, repeated without start values" >&2
      deck=$run/${name}_plain.sp
      rm -rf "$folder.no_op" && mv "$folder" "$folder.no_op"
      run_deck "$corner" "$deck" "$folder" end_time_reached \
        "$(awk -v n=$seed_cycles 'BEGIN { print 0.6e-9 + n * 4e-9 }')" \
        "vcp=$vcp" cycles=$seed_cycles first_offset=${first}p offset_step=${seed_step_ps}p || return 1
    fi
    echo "$first $(value q_2 "$folder/run.log")" >> "$run/$name.points"
    echo "$((first + seed_step_ps)) $(value q_4 "$folder/run.log")" >> "$run/$name.points"
    step=$(seed_search "$run/$name.points")
    case $step in
      found*) break ;;
      next*) first=${step#next } ;;
      *) echo "pump_balance: seed $seed at $corner, $vcp V: $step after run $attempt" >&2; return 1 ;;
    esac
  done
  [ "${step%% *}" = found ] || { echo "pump_balance: seed $seed at $corner, $vcp V not bracketed in four runs" >&2; return 1; }
  dump=$(awk -v d="$(value dump_end "$folder/run.log")" -v v="$vcp" 'BEGIN { printf "%.1f", (d - v) * 1e3 }')
  echo "$corner $vcp $seed ${step#found } $attempt $dump $(value nb_adj_end "$folder/run.log")" > "$run/$name.result"
}

run_job() {
  local kind=$1 corner=$2 vcp=$3 seed=$4 folder
  case $kind in
    seed)
      run_seed "$corner" "$vcp" "$seed" ;;
    balance)
      folder=$run/balance_${corner}_$vcp
      run_deck "$corner" "$run/pump_balance.sp" "$folder" end_time_reached 44.6e-9 "vcp=$vcp" ;;
    dc)
      folder=$run/dc_$corner
      run_deck "$corner" "$run/pump_dc.sp" "$folder" sweep_end 0.45 ;;
    leakage)
      folder=$run/leakage_$corner
      TEMP=105 run_deck "$corner" "$run/pump_dc.sp" "$folder" sweep_end 0.45 ;;
  esac
}

status=0
running=0
while read -r kind corner vcp seed; do
  if [ $running -ge 2 ]; then
    wait -n || status=1
    running=$((running - 1))
  fi
  run_job "$kind" "$corner" "$vcp" "$seed" &
  running=$((running + 1))
done < "$jobs_file"
while [ $running -gt 0 ]; do
  wait -n || status=1
  running=$((running - 1))
done
[ $status -eq 0 ] || [ -n "$seeds" ] || fail "a run failed, see the logs under $run"

# BALANCE POINT OVER THE SEEDS
# Sample sigma over the seeds, as the pump bench takes it. The figures over the seeds that were
# resolved are printed before a failed seed fails the script.
if [ -n "$seeds" ]; then
  missing=""
  {
    printf '%-6s %-6s %6s %12s %12s %6s %16s %10s\n' corner vcp_v seed balance_ps slope_ua runs dump_less_vcp_mv nb_adj_v
    for corner in $corners; do
      for vcp in ${PUMP_VCP:-$(lock_vcp "$corner")}; do
        for seed in $seeds; do
          file=$run/seed_${corner}_${vcp}_$seed.result
          if [ ! -s "$file" ]; then missing="$missing $corner/$vcp/$seed"; continue; fi
          awk '{ printf "%-6s %-6s %6s %12.2f %12.2f %6s %16s %10.4f\n", $1, $2, $3, $4, $5, $6, $7, $8 }' "$file"
        done
      done
    done
  } > "$run/seeds.txt"
  cat "$run/seeds.txt"
  {
    printf '%-6s %-6s %6s %10s %10s %18s %12s %12s\n' corner vcp_v seeds mean_ps sigma_ps abs_mean_3sigma_ps worst_seed worst_ps
    awk 'NR > 1 {
        key = $1 " " $2; n[key]++; sum[key] += $4; value[key, n[key]] = $4; seed[key, n[key]] = $3
        if (!(key in order)) { order[key] = ++keys; name[keys] = key }
      }
      END {
        for (k = 1; k <= keys; k++) {
          key = name[k]; m = sum[key] / n[key]; squares = 0; far = -1
          for (i = 1; i <= n[key]; i++) {
            squares += (value[key, i] - m) ^ 2
            d = value[key, i] < 0 ? -value[key, i] : value[key, i]
            if (d > far) { far = d; worst = i }
          }
          sigma = n[key] > 1 ? sqrt(squares / (n[key] - 1)) : 0
          split(key, part, " ")
          printf "%-6s %-6s %6d %10.2f %10.2f %18.2f %12s %12.2f\n", part[1], part[2], n[key], m, sigma,
            (m < 0 ? -m : m) + 3 * sigma, seed[key, worst], value[key, worst]
        }
      }' "$run/seeds.txt"
  } > "$run/seed_summary.txt"
  cat "$run/seed_summary.txt"
  [ -z "$missing" ] || fail "no balance point for (corner/vcp/seed):$missing"
  [ $status -eq 0 ] || fail "a run failed, see the logs under $run"
  exit 0
fi

# BALANCE POINT
# Zero net charge by linear interpolation between the two offsets that bracket it. The slope
# between them is the charge per ps, which must be near Icp.
{
  printf '%-6s %-6s %12s %12s %12s %14s %12s\n' corner vcp_v balance_ps slope_ua carry_ps rst_width_ps nb_adj_mv
  for corner in $corners; do
    for vcp in $vcp_values; do
      log=$run/balance_${corner}_$vcp/run.log
      q="" carry=0
      for k in 2 4 6 8 10; do
        charge=$(value "q_$k" "$log")
        first=$(value "q_$((k - 1))" "$log")
        q="$q $charge"
        carry=$(awk -v a="$charge" -v b="$first" -v c="$carry" 'BEGIN { d = a - b; if (d < 0) d = -d; print (d > c) ? d : c }')
      done
      width=$(value rst_width "$log")
      start=$(value nb_adj_start "$log")
      end=$(value nb_adj_end "$log")
      drift=$(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.3f", (b - a)*1e3 }')
      awk -v q="$q" -v o="$offsets_ps" -v c="$corner" -v v="$vcp" -v r="$carry" -v w="$width" -v d="$drift" '
        BEGIN {
          n = split(q, qs, " "); split(o, os, " ")
          for (i = 1; i < n; i++) {
            if (qs[i] * qs[i + 1] <= 0 && qs[i] != qs[i + 1]) {
              slope = (qs[i + 1] - qs[i]) / (os[i + 1] - os[i])
              if (slope <= 0) { printf "%-6s %-6s %12s\n", c, v, "wrong_sign"; exit 1 }
              x = os[i] - qs[i] / slope
              printf "%-6s %-6s %12.2f %12.2f %12.3f %14.1f %12s\n", c, v, x, slope * 1e3, r / slope, w * 1e12, d
              exit 0
            }
          }
          printf "%-6s %-6s %12s\n", c, v, "outside"
          exit 1
        }' || status=1
    done
  done
} > "$run/balance.txt"
cat "$run/balance.txt"

# DC CURRENTS
{
  printf '%-6s %10s %10s %10s %14s %14s %16s\n' corner icp_ua up_ua dn_ua mismatch_pct worst_at_v leakage_105c_na
  for corner in $corners; do
    log=$run/dc_$corner/run.log
    icp=$(value icp_ua "$log")
    up=$(value up_ua "$log")
    dn=$(value dn_ua "$log")
    mismatch=$(value mismatch_pct "$log")
    worst_at=$(value mismatch_at_v "$log")
    leak=$(value leakage_na "$run/leakage_$corner/run.log")
    printf '%-6s %10.2f %10.2f %10.2f %14.2f %14.2f %16.3f\n' "$corner" "$icp" "$up" "$dn" "$mismatch" "$worst_at" "$leak"
  done
} > "$run/dc.txt"
cat "$run/dc.txt"

[ $status -eq 0 ] || fail "a balance point lies outside the offsets swept or has the wrong sign"
