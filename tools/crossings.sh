#!/usr/bin/env bash
# Runs each block's shortest bench once at the crossings of the specification's ranges.
# Usage: tools/crossings.sh RUN_FOLDER [CONDITION ...]
# WIRE_SCALE sets the wire-load multiplier of the ring, the injector and the first divider cell (1 unless
# given). BLOCKS names a subset of the runs (ring_vco ring_top injector ref_buffer divider pfd kick
# vctrl_preset charge_pump cp_bias). A run left out is judged as not run. JUDGE_ONLY=1 judges the
# results already in RUN_FOLDER and runs nothing.
# Exits 1 when a figure misses its budget and 2 when a run failed, stopped early or was not run.
set -euo pipefail

[ $# -ge 1 ] || { echo "usage: tools/crossings.sh RUN_FOLDER [CONDITION ...] (the four crossings unless named; tt, ss, ff, tt_cold, tt_hot and ff_hot add the corners and their other temperature)" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
mkdir -p "$1"
run=$(cd "$1" && pwd)
shift
source tools/corner_env.sh
source benches/lib/preset_cases.sh
command -v ngspice > /dev/null || { echo "crossings: ngspice not found" >&2; exit 2; }
[ -x build/bin/ashvel_measure ] || { echo "crossings: build/bin/ashvel_measure is missing (run make build)" >&2; exit 2; }

# CONDITIONS
# name: models, supply, temperature, res_scale and cap_scale
declare -A setting=(
  [ss_cold]="ss 0.665 -20 1.2 1.2"
  [ff_hot_low_vdd]="ff 0.665 105 0.8 0.8"
  [ss_low_passives]="ss 0.665 105 0.8 0.8"
  [ff_high_passives]="ff 0.735 -20 1.2 1.2"
  [tt]="tt 0.70 25 1.0 1.0"
  [ss]="ss 0.665 105 1.2 1.2"
  [ff]="ff 0.735 -20 0.8 0.8"
  [tt_cold]="tt 0.70 -20 1.0 1.0"
  [tt_hot]="tt 0.70 105 1.0 1.0"
  [ff_hot]="ff 0.735 105 0.8 0.8"
)
conditions=${*:-ss_cold ff_hot_low_vdd ss_low_passives ff_high_passives}
wire_scale=${WIRE_SCALE:-1.0}
[[ $wire_scale =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "crossings: WIRE_SCALE '$wire_scale' is not a number" >&2; exit 2; }
all_blocks="ring_vco ring_top injector ref_buffer divider pfd kick vctrl_preset charge_pump cp_bias"
blocks=${BLOCKS:-$all_blocks}
for block in $blocks; do
  case " $all_blocks " in *" $block "*) ;; *) echo "crossings: unknown block '$block'" >&2; exit 2 ;; esac
done
for condition in $conditions; do
  [ -n "${setting[$condition]:-}" ] || { echo "crossings: unknown condition '$condition'" >&2; exit 2; }
done

# Sets the models name and exports the condition for corner_env.
enter() {
  set -- ${setting[$1]}
  models=$1
  export VDD=$2 TEMP=$3 RES_SCALE=$4 CAP_SCALE=$5 WIRE_SCALE=$wire_scale
}

# Value of 'name = number' or 'name number' in a file, or nothing
value() {
  sed -n -E "s/^$1( *= *| +)([-+0-9.eE]+).*/\2/p" "$2" 2> /dev/null | tail -n 1 || true
}

# Runs one job in FOLDER, records its exit status and CPU time, and never stops the caller.
# Usage: job BLOCK FOLDER COMMAND ...
job() {
  local block=$1 folder=$2 status=0
  shift 2
  case " $blocks " in *" $block "*) ;; *) return 0 ;; esac
  rm -rf "$folder"
  mkdir -p "$folder"
  times > "$folder/times_before.txt"
  ( "$@" ) > "$folder/figures.txt" 2> "$folder/stderr.txt" || status=$?
  times > "$folder/times_after.txt"
  echo "$status" > "$folder/status"
}

# CPU seconds of one job, from the children line of times before and after it
cpu_of() {
  awk 'FNR == 2 { t = 0; for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); t += part[1] * 60 + part[2] } if (NR == FNR) before = t; else after = t }
    END { printf "%.1f", after - before }' "$1/times_before.txt" "$1/times_after.txt"
}

# Fails on an ngspice error, a time step too small, an operating point that did not solve or a
# log without the line that its deck prints last.
check_log() {
  local log=$1 last=$2
  [ -s "$log" ] || { echo "crossings: no log $log" >&2; return 1; }
  if grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error|Unable to open|Undefined parameter|DC solution failed|Iteration limit reached|Too (few|many) parameters' "$log"; then
    grep -E 'Error|ERROR|Fatal|aborted|Timestep|Unable|Undefined|solution failed|Iteration limit' "$log" | head -5 >&2
    return 1
  fi
  grep -Eq "$last" "$log" || { echo "crossings: $log ends before '$last'" >&2; return 1; }
}

# Plain deck through spice_run.sh. Usage: deck DECK FOLDER LAST_LINE [param=value ...]
deck() {
  local file=$1 folder=$2 last=$3
  shift 3
  tools/spice_run.sh "$models" "$file" "$folder/run" "$@" > /dev/null || return 1
  check_log "$folder/run/run.log" "$last"
}

# Band and vctrl of the tuning row nearest TARGET_GHZ. With 'presets' only the low, mid and high
# presets are taken, because the window ends sit on the knee of the tuning law.
# Usage: nearest_row TUNING_CSV TARGET_GHZ all|presets
nearest_row() {
  awk -F, -v target="$2" -v only="$3" '
    NR == 1 { next }
    { rows[NR] = $0; level[$2 + 0] = 1 }
    END {
      count = 0
      for (v in level) sorted[++count] = v + 0
      for (i = 1; i <= count; i++) for (j = i + 1; j <= count; j++) if (sorted[j] < sorted[i]) { t = sorted[i]; sorted[i] = sorted[j]; sorted[j] = t }
      best = 1e9
      for (r in rows) {
        split(rows[r], field, ",")
        if (only == "presets" && (field[2] + 0 == sorted[1] || field[2] + 0 == sorted[count])) continue
        distance = field[3] - target; if (distance < 0) distance = -distance
        if (distance < best) { best = distance; pick = field[1] " " field[2] " " field[3] }
      }
      if (best == 1e9) exit 1
      print pick
    }' "$1"
}

# BLOCK RUNS

run_ring() {
  local folder=$1
  corner_env "$models" "$folder" ring_vco injector tspc23 retimer out_buffer || return 1
  benches/ring
}

# Band 0 at the window's top end is the ring's highest frequency, which the divider's first cell must
# follow with 20% to spare. The circuit is the ring bench's, with one ten-period run.
run_ring_top() {
  local folder=$1 bit
  corner_env "$models" "$folder" ring_vco injector tspc23 retimer out_buffer || return 1
  {
    sed -n '1,/^\.control/p' benches/ring_tuning.sp | sed -e '$d' -e '/@NODESET@/d' -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|"
    echo ".control"
    echo "set noaskquit"
    echo "save n1 vdd"
    echo "op"
    echo "let threshold = v(vdd)/2"
    echo "set threshold = \"\$&threshold\""
    echo "alter vcontrol dc = 0.45"
    for bit in 0 1 2 3 4; do echo "alter vband$bit dc = 0"; done
    echo "tran 1p 1.2n 0 1p"
    echo "meas tran first when v(n1)=\$threshold rise=3"
    echo "meas tran final when v(n1)=\$threshold rise=10"
    echo "let frequency = 7/(final - first)/1e9"
    echo "let reached = time[length(time)-1]"
    echo "echo \"ring_top_ghz = \$&frequency\""
    echo "echo \"end_time_reached = \$&reached\""
    echo ".endc"
    echo ".end"
  } > "$folder/ring_top.sp"
  (cd "$folder" && ngspice -b ring_top.sp > run.log 2>&1) || { echo "crossings: ngspice failed, see $folder/run.log" >&2; return 1; }
  check_log "$folder/run.log" '^end_time_reached' || return 1
  awk -v r="$(value end_time_reached "$folder/run.log")" 'BEGIN { exit !(r >= 1.2e-9 * 0.9999) }' ||
    { echo "crossings: ring_top stopped early, see $folder/run.log" >&2; return 1; }
  grep -E '^(ring_top_ghz|end_time_reached) = ' "$folder/run.log"
}

run_injector() {
  local folder=$1 tuning=$2 pick failed=0 target tag
  [ -s "$tuning" ] || { echo "crossings: no tuning table from the ring run" >&2; return 1; }
  # Near 6 GHz among the presets (N = 24), then the nearest points to 4.0 and 7.5 GHz (N = 16, 30).
  for target in 6.0 4.0 7.5; do
    case $target in
      6.0) tag="" pick=$(nearest_row "$tuning" 6.0 presets) ;;
      4.0) tag=_n16 pick=$(nearest_row "$tuning" 4.0 all) ;;
      7.5) tag=_n30 pick=$(nearest_row "$tuning" 7.5 all) ;;
    esac
    [ -n "$pick" ] || { echo "crossings: no tuning row near $target GHz" >&2; return 1; }
    set -- $pick
    echo "band$tag = $1"
    echo "vctrl${tag}_v = $2"
    echo "ring_bench${tag}_ghz = $3"
    deck benches/injector.sp "$folder/case$tag" '^prc e_ps 30 ' "code=$1" "vc=$2" || failed=1
    awk -v tag="$tag" '
      $1 == "free_f_ghz" { printf "free_f%s_ghz = %s\n", tag, $2 }
      $1 == "pulse_width_ps" { printf "pulse_width%s_ps = %s\n", tag, $2 }
      $1 == "sample_after_gate_ps" && tag == "" { printf "sample_after_gate_ps = %s\n", $2 }
      $1 == "prc" { advance[$3] = $5; path[$3] = $7; mismatch[$3] = $9; seen[$3] = 1 }
      END {
        if (!(-5 in advance) || !(5 in advance) || !(0 in path) || mismatch[0] == "") exit 1
        printf "beta%s = %.4f\n", tag, (advance[5] - advance[-5]) / 10
        printf "path%s_ps = %s\n", tag, path[0]
        printf "path_mismatch%s_ps = %.2f\n", tag, mismatch[0]
        for (e = -30; e <= 30; e++) if (e in seen) printf "advance%s_at_%s_ps = %s\n", tag, (e < 0 ? "minus" (-e) : e), advance[e]
      }' "$folder/case$tag/run/run.log" || failed=1
  done
  return $failed
}

run_buffer() {
  local folder=$1 tuning=$2 pick failed=0
  [ -s "$tuning" ] || { echo "crossings: no tuning table from the ring run" >&2; return 1; }
  pick=$(nearest_row "$tuning" 7.5 all) || { echo "crossings: no tuning row near 7.5 GHz" >&2; return 1; }
  set -- $pick
  echo "band = $1"
  echo "vctrl_v = $2"
  echo "ring_bench_ghz = $3"
  deck benches/buffer_check.sp "$folder" '^p_out_mw' "code=$1" "vc=$2" || failed=1
  awk '
    $2 == "=" && $1 ~ /^(inj|pfd)_(rise|fall)$|^replica_delay$/ { printf "%s_ps = %.2f\n", $1, $3 * 1e12 }
    $2 == "=" && $1 ~ /^(f_ghz|duty_out|duty_n3|p_out_mw)$/ { printf "%s = %s\n", $1, $3 }' "$folder/run/run.log" 2> /dev/null
  return $failed
}

# The figures that a failed run did print are kept, and the run still counts as failed.
run_divider() {
  local folder=$1 failed=0
  deck benches/divider.sp "$folder" '^retimer_supply_ua_6ghz_n24' || failed=1
  grep -E '^[a-z0-9_]+ = ' "$folder/run/run.log" 2> /dev/null
  return $failed
}

run_pump_check() {
  local folder=$1 failed=0
  deck benches/pump_check.sp "$folder" '^time_reached' || failed=1
  awk '$2 == "=" && $1 ~ /^(rst_width|step_a|step_b|time_reached)$/ { printf "%s = %s\n", $1, $3 }' "$folder/run/run.log" 2> /dev/null
  return $failed
}

# The kick deck runs from vctrl 0.20, 0.325 and 0.45 V. The step at 0.325 V gives the frequency
# offset, and the other two show that the charge does not depend on where vc1 sits.
run_kick() {
  local folder=$1 failed=0
  deck benches/kick_check.sp "$folder" '^back_overshoot_mv' || failed=1
  awk '
    $1 == "start_v" { start = $3 }
    $1 == "vctrl_kick_mv" { kick = $3 + 0; if (start == "0.325") { printf "kick_step_mv = %s\n", $3 } }
    $1 == "vctrl_back_mv" { back = $3 + 0; if (start == "0.325") { printf "back_step_mv = %s\n", $3 } }
    $1 == "back_ratio" {
      r = $3 + 0; n++
      if (n == 1 || r < ratio_low) ratio_low = r
      if (n == 1 || r > ratio_high) ratio_high = r
      if (n == 1 || kick < kick_low) kick_low = kick
      if (n == 1 || kick > kick_high) kick_high = kick
    }
    $1 ~ /_overshoot_mv$/ { o = $3 + 0; if (o > overshoot) overshoot = o }
    END {
      if (n == 0) exit
      printf "kick_step_low_mv = %.4f\nkick_step_high_mv = %.4f\n", kick_low, kick_high
      printf "back_ratio_low = %.4f\nback_ratio_high = %.4f\n", ratio_low, ratio_high
      printf "overshoot_worst_mv = %.4f\nwindow_points = %d\n", overshoot, n
    }' "$folder/run/run.log" 2> /dev/null
  deck benches/filter_leakage.sp "$folder/leakage" '^into_vcp_asserted_na' || failed=1
  grep -E '^into_(vcp|kick|kick_asserted|vcp_asserted)_na = ' "$folder/leakage/run/run.log" 2> /dev/null
  return $failed
}

# Settling to the mid preset from lock points 65 mV above and below it, and from the low to the high preset
run_preset() {
  local folder=$1 failed=0 name codes
  deck benches/preset_check.sp "$folder" '^preset_done = 1' || failed=1
  grep -E '^(supply_v|preset_[a-z_]+) = ' "$folder/run/run.log" 2> /dev/null
  for name in $preset_settle_cases; do
    codes=$(preset_settle_codes "$name")
    deck benches/preset_settle.sp "$folder/settle_$name" '^settle_done = 1' $codes || failed=1
    sed -n -E "s/^(settle_ns|tap_sag_mv|end_error_mv) = /\1_$name = /p" "$folder/settle_$name/run/run.log" 2> /dev/null
  done
  return $failed
}

# The balance sweep runs two ngspice processes of its own, at both ends and the middle of the window.
crossing_vcp="0.20 0.325 0.45"
run_pump_balance() {
  local folder=$1
  PUMP_VCP=$crossing_vcp tools/pump_balance.sh "$folder/run" "$models" || return 1
  awk -v c="$models" -v points="$(echo $crossing_vcp | wc -w)" '
    FILENAME ~ /balance.txt$/ && $1 == c {
      b = $3 + 0; if (b < 0) b = -b
      if (b > worst) { worst = b; at = $2 }
      if (n == 0 || $3 + 0 < low) low = $3 + 0
      if (n == 0 || $3 + 0 > high) high = $3 + 0
      if (n == 0 || $6 + 0 < reset_low) reset_low = $6 + 0
      if (n == 0 || $6 + 0 > reset_high) reset_high = $6 + 0
      n++
    }
    FILENAME ~ /dc.txt$/ && $1 == c { icp = $2; mismatch = $5; leakage = $7 }
    END {
      if (n != points || icp == "") exit 1
      printf "balance_low_ps = %.2f\nbalance_high_ps = %.2f\nbalance_worst_ps = %.2f\nbalance_worst_at_v = %s\n", low, high, worst, at
      printf "reset_low_ps = %.1f\nreset_high_ps = %.1f\n", reset_low, reset_high
      printf "icp_ua = %s\nmismatch_pct = %s\nleakage_105c_na = %s\n", icp, mismatch, leakage
    }' "$folder/run/balance.txt" "$folder/run/dc.txt"
}

# CHAIN OF ONE CONDITION
# The injector and buffer decks take their band and vctrl from this condition's ring run.
chain() {
  local condition=$1 base=$run/$1
  enter "$condition"
  job ring_vco "$base/ring_vco" run_ring "$base/ring_vco"
  job ring_top "$base/ring_top" run_ring_top "$base/ring_top"
  job injector "$base/injector" run_injector "$base/injector" "$base/ring_vco/tuning.csv"
  job ref_buffer "$base/ref_buffer" run_buffer "$base/ref_buffer" "$base/ring_vco/tuning.csv"
  job divider "$base/divider" run_divider "$base/divider"
  job pfd "$base/pfd" run_pump_check "$base/pfd"
  job kick "$base/kick" run_kick "$base/kick"
  job vctrl_preset "$base/vctrl_preset" run_preset "$base/vctrl_preset"
}

run_powerup() {
  local folder=$1
  [ -x tools/powerup.sh ] || { echo "crossings: tools/powerup.sh is not there" >&2; return 1; }
  git diff --stat -- spice/cp_bias.sp > "$folder/cp_bias_diff_stat.txt" 2>&1 || true
  git log -1 --format='%H' -- spice/cp_bias.sp > "$folder/cp_bias_commit.txt" 2>&1 || true
  sha256sum spice/cp_bias.sp spice/charge_pump.sp spice/pfd.sp benches/powerup.sp tools/powerup.sh > "$folder/circuit_sha256.txt"
  # vcp 0.45 V is where the down current settled last at every corner (runs/powerup.md).
  tools/powerup.sh "$folder/run" 0.45
}

run_all() {
  # CONDITIONS SIDE BY SIDE
  # Each chain runs one ngspice process at a time, and CROSSINGS_JOBS chains (2 unless given) run at once.
  local jobs=${CROSSINGS_JOBS:-2} running=0
  [[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "crossings: CROSSINGS_JOBS '$jobs' is not a count" >&2; exit 2; }
  for condition in $conditions; do
    if [ $running -ge $jobs ]; then
      wait -n || true
      running=$((running - 1))
    fi
    chain "$condition" &
    running=$((running + 1))
  done
  wait || true

  # BALANCE SWEEPS, ONE CONDITION AT A TIME
  for condition in $conditions; do
    (
      enter "$condition"
      job charge_pump "$run/$condition/charge_pump" run_pump_balance "$run/$condition/charge_pump"
    )
  done

  # POWER-UP
  # Run last, against the bias and pump on disk at that moment, whose state is recorded beside it.
  # Each call of tools/powerup.sh covers the crossings that share a supply and passive spread, with
  # POWERUP_CASES naming their models and temperatures.
  declare -A powerup_group=()
  for condition in $conditions; do
    set -- ${setting[$condition]}
    powerup_group["$2 $4 $5"]+=" $condition"
  done
  for group in "${!powerup_group[@]}"; do
    set -- $group
    folder=$run/powerup_${1}V_res${2}
    (
      export VDD=$1 RES_SCALE=$2 CAP_SCALE=$3 WIRE_SCALE=1.0
      unset TEMP
      cases=""
      for condition in ${powerup_group[$group]}; do
        set -- ${setting[$condition]}
        cases="$cases $1:$3"
      done
      export POWERUP_CASES=${cases# }
      job cp_bias "$folder" run_powerup "$folder"
    )
    for condition in ${powerup_group[$group]}; do
      set -- ${setting[$condition]}
      case " $blocks " in *" cp_bias "*) ;; *) continue ;; esac
      rm -rf "$run/$condition/cp_bias"
      [ -d "$folder" ] || continue
      mkdir -p "$run/$condition/cp_bias"
      echo "$folder" > "$run/$condition/cp_bias/group"
      awk -v prefix="${1}_${3}C_" '
        index($1, prefix) == 1 { print $1 " = " $3; n++ }
        END { exit n == 0 }' "$folder/figures.txt" > "$run/$condition/cp_bias/figures.txt" || true
    done
  done
}

[ -n "${JUDGE_ONLY:-}" ] || run_all

# JUDGEMENT
# Prints condition, block, figure, value, budget and state, one line a figure.
results=$run/results.txt
: > "$results"
state_failed=0
state_missed=0
record() {
  local condition=$1 block=$2 figure=$3 number=$4 budget=$5 test=$6 state
  if [ -z "$number" ]; then
    state=failed
  elif awk -v x="$number" "BEGIN { exit !($test) }"; then
    state=met
  else
    state=missed
  fi
  [ "$state" != failed ] || state_failed=1
  [ "$state" != missed ] || state_missed=1
  printf '%-18s %-13s %-28s %12s  %-26s %s\n' "$condition" "$block" "$figure" "${number:-none}" "$budget" "$state" >> "$results"
}
note() {
  printf '%-18s %-13s %-28s %12s  %-26s %s\n' "$1" "$2" "$3" "${4:-none}" "$5" "$6" >> "$results"
}

for condition in $conditions; do
  base=$run/$condition
  for block in ring_vco ring_top injector ref_buffer divider pfd kick vctrl_preset charge_pump; do
    case $(cat "$base/$block/status" 2> /dev/null || echo none) in
      0) ;;
      none) note "$condition" "$block" run "" "finishes" "not run"; state_failed=1 ;;
      *) note "$condition" "$block" run "" "finishes" "failed"; state_failed=1 ;;
    esac
  done

  f=$base/ring_vco/figures.txt
  record "$condition" ring_vco two_band_low_ghz "$(value two_band_low_ghz "$f")" "at most 4.0" "x <= 4.0"
  record "$condition" ring_vco two_band_high_ghz "$(value two_band_high_ghz "$f")" "at least 7.5" "x >= 7.5"
  record "$condition" ring_vco fine_range_steps_min "$(value fine_range_steps_min "$f")" "at least 2.5" "x >= 2.5"

  top=$(value ring_top_ghz "$base/ring_top/figures.txt")
  f=$base/injector/figures.txt
  note "$condition" injector ring_frequency_ghz "$(value free_f_ghz "$f")" "near 6.0" "band $(value band "$f"), $(value vctrl_v "$f") V"
  record "$condition" injector pulse_width_ps "$(value pulse_width_ps "$f")" "20 to 35" "x >= 20 && x <= 35"
  record "$condition" injector beta "$(value beta "$f")" "0.2 to 0.4" "x >= 0.2 && x <= 0.4"

  f=$base/ref_buffer/figures.txt
  for edge in inj_rise inj_fall pfd_rise pfd_fall; do
    record "$condition" ref_buffer "${edge}_ps" "$(value "${edge}_ps" "$f")" "15 to 30" "x >= 15 && x <= 30"
  done
  f=$base/injector/figures.txt
  record "$condition" ref_delay path_mismatch_ps "$(value path_mismatch_ps "$f")" "within +-4" "x >= -4 && x <= 4"
  note "$condition" ref_delay path_mismatch_n16_ps "$(value path_mismatch_n16_ps "$f")" "recorded" "at $(value free_f_n16_ghz "$f") GHz"
  note "$condition" ref_delay path_mismatch_n30_ps "$(value path_mismatch_n30_ps "$f")" "recorded" "at $(value free_f_n30_ghz "$f") GHz"
  f=$base/ref_buffer/figures.txt
  note "$condition" out_buffer ring_frequency_ghz "$(value f_ghz "$f")" "near 7.5" "band $(value band "$f"), $(value vctrl_v "$f") V"
  record "$condition" out_buffer duty_pct "$(value duty_out "$f")" "46 to 54" "x >= 46 && x <= 54"

  f=$base/divider/figures.txt
  for n in 16 24 25 30 31; do
    record "$condition" divider "divide_ratio_$n" "$(value "divide_ratio_$n" "$f")" "exactly $n" "x > $n - 0.01 && x < $n + 0.01"
  done
  record "$condition" divider divide_ratio_31_at_4ghz "$(value divide_ratio_31_at_4ghz "$f")" "exactly 31" "x > 30.99 && x < 31.01"
  limit=""
  [ -z "$top" ] || limit=$(awk -v t="$top" 'BEGIN { printf "%.2f", 1.2 * t }')
  if [ -n "$limit" ]; then
    record "$condition" tspc23 cell1_fmax_ghz "$(value cell1_fmax_ghz "$f")" "at least $limit" "x >= $limit"
  else
    note "$condition" tspc23 cell1_fmax_ghz "$(value cell1_fmax_ghz "$f")" "1.2 x ring top" "failed"
    state_failed=1
  fi
  record "$condition" retimer setup_margin_pct "$(value retimer_setup_margin_percent "$f")" "at least 20" "x >= 20"

  f=$base/pfd/figures.txt
  width=$(value rst_width "$f")
  [ -z "$width" ] || width=$(awk -v w="$width" 'BEGIN { printf "%.2f", w * 1e12 }')
  record "$condition" pfd reset_pulse_ps "$width" "25 to 45" "x >= 25 && x <= 45"
  record "$condition" pfd vcp_step_late "$(value step_a "$f")" "rises" "x > 0"
  record "$condition" pfd vcp_step_early "$(value step_b "$f")" "falls" "x < 0"

  f=$base/kick/figures.txt
  step=$(value kick_step_mv "$f")
  record "$condition" loop_filter kick_step_mv "$step" "falls" "x < 0"
  note "$condition" loop_filter back_step_mv "$(value back_step_mv "$f")" "rises" "at 0.325 V"
  note "$condition" loop_filter kick_step_range_mv "$(value kick_step_low_mv "$f")" "0.20 to 0.45 V" "to $(value kick_step_high_mv "$f")"
  record "$condition" loop_filter back_ratio_low "$(value back_ratio_low "$f")" "0.9 to 1.1" "x >= 0.9 && x <= 1.1"
  record "$condition" loop_filter back_ratio_high "$(value back_ratio_high "$f")" "0.9 to 1.1" "x >= 0.9 && x <= 1.1"
  # No overshoot is taken as under 1% of the step, the settling residue of the read window.
  over_limit=""
  [ -z "$step" ] || over_limit=$(awk -v s="$step" 'BEGIN { if (s < 0) s = -s; printf "%.4f", 0.01 * s }')
  record "$condition" loop_filter overshoot_worst_mv "$(value overshoot_worst_mv "$f")" "under ${over_limit:-1% of step}" "x < ${over_limit:-0}"
  kick_leak=$(value into_kick_asserted_na "$f")
  note "$condition" charge_pump kick_leakage_na "$(value into_kick_na "$f")" "released" "asserted $kick_leak nA"
  total=""
  vcp_leak=$(value into_vcp_na "$f")
  [ -z "$vcp_leak" ] || [ -z "$kick_leak" ] || total=$(awk -v a="$vcp_leak" -v b="$kick_leak" 'BEGIN { a = a < 0 ? -a : a; b = b < 0 ? -b : b; printf "%.3f", a + b }')
  record "$condition" charge_pump filter_leakage_na "$total" "at most 10" "x <= 10"

  # Frequency offset of the kick, from the chord between the mid and high presets of the band that the
  # injector deck takes near 6 GHz. Negative is a slower ring.
  band=""
  [ ! -s "$base/ring_vco/tuning.csv" ] || band=$(nearest_row "$base/ring_vco/tuning.csv" 6.0 presets | awk '{ print $1 }') || band=""
  offset=""
  if [ -n "$step" ] && [ -n "$band" ] && [ -s "$base/ring_vco/tuning.csv" ]; then
    offset=$(awk -F, -v band="$band" -v step="$step" '
      NR > 1 && $1 == band { n++; v[n] = $2; f[n] = $3 }
      END { if (n != 5) exit 1; printf "%.3f", step * 1e-3 * (f[4] - f[3]) / (v[4] - v[3]) / ((f[4] + f[3]) / 2) * 100 }' "$base/ring_vco/tuning.csv") || offset=""
  fi
  record "$condition" loop_filter kick_offset_pct "$offset" "-0.15 to -0.07" "x >= -0.15 && x <= -0.07"

  f=$base/vctrl_preset/figures.txt
  for level in low mid high; do
    note "$condition" vctrl_preset "preset_${level}_v" "$(value "preset_${level}_v" "$f")" "ratio of vdd" "error $(value "preset_${level}_error_pct" "$f")%"
  done
  record "$condition" vctrl_preset span_error_pct "$(value preset_span_error_pct "$f")" "within +-5" "x >= -5 && x <= 5"
  for name in above below low_high; do
    record "$condition" vctrl_preset "settle_ns_$name" "$(value "settle_ns_$name" "$f")" "at most 100" "x <= 100"
    note "$condition" vctrl_preset "tap_sag_mv_$name" "$(value "tap_sag_mv_$name" "$f")" "recorded" "largest tap move"
  done

  f=$base/charge_pump/figures.txt
  record "$condition" charge_pump balance_worst_ps "$(value balance_worst_ps "$f")" "under 2" "x < 2"
  record "$condition" pfd reset_pulse_balance_low_ps "$(value reset_low_ps "$f")" "25 to 45" "x >= 25 && x <= 45"
  record "$condition" pfd reset_pulse_balance_high_ps "$(value reset_high_ps "$f")" "25 to 45" "x >= 25 && x <= 45"
  record "$condition" charge_pump mismatch_pct "$(value mismatch_pct "$f")" "at most 2" "x <= 2 && x >= -2"
  record "$condition" charge_pump leakage_105c_na "$(value leakage_105c_na "$f")" "at most 10" "x <= 10"
  icp=$(value icp_ua "$f")
  icp_r1=""
  set -- ${setting[$condition]}
  [ -z "$icp" ] || icp_r1=$(awk -v i="$icp" -v r="$4" 'BEGIN { printf "%.1f", i * 5 * r }')
  record "$condition" cp_bias icp_r1_mv "$icp_r1" "99 to 121" "x >= 99 && x <= 121"

  # Every complaint of the power-up script that names this case counts as a miss.
  group=$(cat "$base/cp_bias/group" 2> /dev/null || true)
  f=$base/cp_bias/figures.txt
  if [ -z "$group" ] || [ "$(cat "$group/status" 2> /dev/null || echo none)" = none ] || [ ! -s "$f" ]; then
    note "$condition" cp_bias powerup "" "within 256 ns" "failed or not run"
    state_failed=1
  else
    worst=$(awk '$1 ~ /_settle_ns$/ && $1 !~ /_slow_/ { v = $3 + 0; if (v < 0) { print "-1"; exit } if (v > w) w = v; n++ } END { if (n) printf "%.2f\n", w }' "$f" | head -n 1)
    record "$condition" cp_bias powerup_settle_ns "$worst" "0 to 256" "x >= 0 && x <= 256"
    set -- ${setting[$condition]}
    complaints=$(grep -c "^powerup: ${1}_${3}C_" "$group/stderr.txt" || true)
    record "$condition" cp_bias powerup_complaints "$complaints" "none" "x == 0"
  fi
done

# CPU
{
  printf '%-18s' condition
  for block in ring_vco ring_top injector ref_buffer divider pfd kick vctrl_preset charge_pump; do printf ' %12s' "$block"; done
  echo
  for condition in $conditions; do
    printf '%-18s' "$condition"
    for block in ring_vco ring_top injector ref_buffer divider pfd kick vctrl_preset charge_pump; do
      printf ' %12s' "$(cpu_of "$run/$condition/$block" 2> /dev/null || echo none)"
    done
    echo
  done
  for folder in "$run"/powerup_*; do
    [ -d "$folder" ] || continue
    printf '%-18s %12s\n' "$(basename "$folder")" "$(cpu_of "$folder" 2> /dev/null || echo none)"
  done
} > "$run/cpu.txt"

cat "$results"
echo
echo "CPU seconds"
cat "$run/cpu.txt"
if [ $state_failed -ne 0 ]; then
  echo "crossings: at least one run failed or stopped early" >&2
  exit 2
fi
[ $state_missed -eq 0 ] || { echo "crossings: at least one figure missed its budget" >&2; exit 1; }
