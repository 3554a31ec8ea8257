#!/usr/bin/env bash
# Threshold of the detector's phase-lock flag on each side, at the corners, both temperature ends and
# over mismatch seeds at tt and ss.
# Usage: tools/phase_lock.sh RUN_FOLDER [CONDITION ...]
# Conditions: tt tt_cold tt_hot ss ss_cold ff ff_hot seeds_tt seeds_ss (all by default).
# PHASE_LOCK_SEEDS replaces the seed list (1 to 20).
set -euo pipefail

[ $# -ge 1 ] || { echo "usage: tools/phase_lock.sh RUN_FOLDER [CONDITION ...]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
shift
conditions=${*:-tt tt_cold tt_hot ss ss_cold ff ff_hot seeds_tt seeds_ss}
seeds=${PHASE_LOCK_SEEDS:-$(seq 1 20)}
measure=$root/build/bin/ashvel_measure
command -v ngspice > /dev/null || { echo "phase_lock: ngspice not found" >&2; exit 2; }

fail() { echo "phase_lock: $*" >&2; exit 1; }

# Budget of the threshold on each side, in ps
threshold_low=20
threshold_high=40

# Source offsets of the first run, cycles 1 to 15 (cycle 0 settles at zero)
coarse_offsets="0 -10 10 -20 20 -25 25 -30 30 -35 35 -40 40 -50 50"

# CONDITIONS
# Prints: corner temperature (empty for the corner's own)
condition_env() {
  case $1 in
    tt) echo "tt -" ;;
    tt_cold) echo "tt -20" ;;
    tt_hot) echo "tt 105" ;;
    ss) echo "ss -" ;;
    ss_cold) echo "ss -20" ;;
    ff) echo "ff -" ;;
    ff_hot) echo "ff 105" ;;
    *) return 1 ;;
  esac
}

jobs_file=$run/jobs.txt
: > "$jobs_file"
for condition in $conditions; do
  case $condition in
    seeds_tt|seeds_ss)
      [ -x "$measure" ] || fail "$measure is missing (run make build)"
      for seed in $seeds; do
        [[ $seed =~ ^[0-9]+$ ]] || fail "seed '$seed' is not a whole number"
        echo "${condition#seeds_}_seed_$seed ${condition#seeds_} - $seed" >> "$jobs_file"
      done ;;
    *)
      read -r corner temperature < <(condition_env "$condition") || fail "unknown condition '$condition'"
      echo "$condition $corner $temperature -" >> "$jobs_file" ;;
  esac
done

# MISMATCH DRAWS
# One copy of pfd and cp_bias a seed, the same at tt and ss, with a threshold offset on every device.
# cp_bias is drawn too, since the flag's current comes from its flagbias diode.
for seed in $(awk '$4 != "-" { print $4 }' "$jobs_file" | sort -un); do
  mkdir -p "$run/cells_seed_$seed"
  for cell in pfd cp_bias; do
    "$measure" mismatch --seed "$seed" --cells $cell --sigma-mv 25 --output "$run/cells_seed_$seed/$cell.sp" \
      "$root/spice/$cell.sp" > "$run/cells_seed_$seed/$cell.figures" || fail "mismatch draw of $cell for seed $seed failed"
  done
done

# ONE CONDITION
# Offsets as source parameters. Usage: offset_params OFFSET_PS ...
offset_params() {
  local k=1 offset
  echo "offset0=0"
  for offset in "$@"; do echo "offset$k=${offset}p"; k=$((k + 1)); done
}

# Runs the deck once and appends 'source_offset_ps error_ps flag held' to POINTS.
# Usage: flag_run NAME CORNER TEMPERATURE DECK FOLDER POINTS OFFSET_PS ...
flag_run() {
  local name=$1 corner=$2 temperature=$3 deck=$4 folder=$5 points=$6 reached step
  local -a environment=()
  shift 6
  [ $# -eq 15 ] || fail "$name: 15 offsets needed, $# given"
  [ "$temperature" = - ] || environment=("TEMP=$temperature")

  # A run that fails is repeated once at a 10 ps step limit. Seed 13 at ss stops on bias_en with a
  # time step too small before the first reference edge at 20 ps, and runs at 10 ps. A run whose
  # operating point failed is repeated on KLU as well: seed 16 at tt found none from the flag's reset
  # state at either limit or with noopiter, and solved on KLU (2026-12-24).
  local run_deck=$deck
  for step in 20p 10p; do
    if env "${environment[@]}" "$root/tools/spice_run.sh" "$corner" "$run_deck" "$folder" max_step=$step \
      $(offset_params "$@") > /dev/null 2> "$folder.err"; then
      break
    fi
    [ $step = 20p ] || { cat "$folder.err" >&2; return 1; }
    if grep -aq 'Transient op failed' "$folder/run.log"; then
      run_deck=$folder.klu.sp
      sed 's/^\(\.options .*\)$/\1 klu/' "$deck" > "$run_deck"
      echo "phase_lock: $folder found no operating point, run again at 10 ps on KLU" >&2
    else
      echo "phase_lock: $folder failed at a 20 ps step limit, run again at 10 ps" >&2
    fi
  done
  reached=$(sed -n 's/^end_time_reached = //p' "$folder/run.log" | tail -n 1)
  awk -v r="${reached:-0}" 'BEGIN { exit !(r >= 66.99e-9) }' || { echo "phase_lock: $folder stopped at $reached" >&2; return 1; }
  awk -v offsets="$*" 'BEGIN { split(offsets, offset, " ") }
    $1 == "cycle" { print offset[$2], $4, $6, $8 }' "$folder/run.log" >> "$points"
}

# Threshold on one side from the points so far: midpoint between the largest |error| read as locked
# below the smallest |error| read as unlocked, and that one. SIDE is early (divider first) or late.
# Prints: threshold_ps locked_source_ps unlocked_source_ps status
side_threshold() {
  awk -v side="$2" '
    { sign = (side == "late") ? 1 : -1
      if ($1 * sign < 0 || ($1 == 0 && $2 * sign < 0)) next
      n++; source[n] = $1 * sign; error[n] = $2 * sign; flag[n] = $3; held[n] = $4 }
    END {
      status = "ok"
      for (i = 1; i <= n; i++) {
        if ((flag[i] > 0.1 && flag[i] < 0.9) || (flag[i] > 0.5) != (held[i] > 0.5)) status = "undecided"
        if (flag[i] <= 0.5 && (!low || error[i] < error[low])) low = i
      }
      if (!low) { printf "above %s %s\n", "-", "-"; exit }
      for (i = 1; i <= n; i++) {
        if (flag[i] > 0.5 && error[i] < error[low] && (!high || error[i] > error[high])) high = i
        if (flag[i] > 0.5 && error[i] > error[low]) status = "not_monotonic"
      }
      if (!high) { printf "below %s %s\n", "-", "-"; exit }
      printf "%.2f %g %g %s\n", (error[high] + error[low]) / 2, source[high], source[low], status
    }' "$1"
}

# Seven offsets evenly inside a bracket of source offsets. Usage: fill FROM_PS TO_PS SIGN
fill() {
  awk -v a="$1" -v b="$2" -v s="$3" 'BEGIN { for (j = 1; j <= 7; j++) printf "%.3f ", s * (a + (b - a) * j / 8) }'
}

run_condition() {
  local name=$1 corner=$2 temperature=$3 seed=$4 deck points early late fine
  deck=$root/benches/phase_lock.sp
  if [ "$seed" != - ]; then
    deck=$run/${name}.sp
    sed -e "s|@ROOT@/spice/pfd.sp|$run/cells_seed_$seed/pfd.sp|" \
      -e "s|@ROOT@/spice/cp_bias.sp|$run/cells_seed_$seed/cp_bias.sp|" "$root/benches/phase_lock.sp" > "$deck"
  fi
  points=$run/$name.points
  : > "$points"
  flag_run "$name" "$corner" "$temperature" "$deck" "$run/${name}_coarse" "$points" $coarse_offsets || return 1

  # Second run inside both brackets, at an eighth of each
  read -r _ early_high early_low _ < <(side_threshold "$points" early)
  read -r _ late_high late_low _ < <(side_threshold "$points" late)
  if [ "$early_high" != - ] && [ "$late_high" != - ]; then
    fine="0 $(fill "$early_high" "$early_low" -1) $(fill "$late_high" "$late_low" 1)"
    flag_run "$name" "$corner" "$temperature" "$deck" "$run/${name}_fine" "$points" $fine || return 1
  fi
  early=$(side_threshold "$points" early)
  late=$(side_threshold "$points" late)
  echo "$name ${early%% *} ${early##* } ${late%% *} ${late##* }" > "$run/$name.result"
}

# JOBS
# Two ngspice runs at a time, because the machine is shared.
status=0
running=0
while read -r name corner temperature seed; do
  if [ $running -ge 2 ]; then
    wait -n || status=1
    running=$((running - 1))
  fi
  run_condition "$name" "$corner" "$temperature" "$seed" &
  running=$((running + 1))
done < "$jobs_file"
while [ $running -gt 0 ]; do
  wait -n || status=1
  running=$((running - 1))
done

# SUMMARY
# Thresholds as |error| at the detector inputs. A condition is met when both sides lie within the
# budget, every flag read was a clean level that held to the next falling reference edge, and the
# flag changed once on each side.
{
  printf '%-14s %12s %12s %14s %14s %6s\n' condition early_ps late_ps early_status late_status met
  missing=""
  while read -r name _ _ _; do
    file=$run/$name.result
    if [ ! -s "$file" ]; then missing="$missing $name"; continue; fi
    awk -v lo=$threshold_low -v hi=$threshold_high '{
        met = ($2 ~ /^[0-9.]+$/ && $4 ~ /^[0-9.]+$/ && $2 >= lo && $2 <= hi && $4 >= lo && $4 <= hi \
          && $3 == "ok" && $5 == "ok") ? "yes" : "no"
        printf "%-14s %12s %12s %14s %14s %6s\n", $1, $2, $4, $3, $5, met }' "$file"
  done < "$jobs_file"
} > "$run/thresholds.txt"
cat "$run/thresholds.txt"

# Over the seeds of each corner: mean, sample sigma, least and largest of both sides
awk 'NR > 1 && $1 ~ /_seed_/ {
    split($1, part, "_"); corner = part[1]
    for (c = 2; c <= 3; c++) if ($c ~ /^[0-9.]+$/) {
      key = corner " " (c == 2 ? "early" : "late"); n[key]++; sum[key] += $c; squares[key] += $c * $c
      if (!(key in low) || $c < low[key]) low[key] = $c
      if (!(key in high) || $c > high[key]) high[key] = $c
      if (!(key in seen)) { seen[key] = 1; order[++keys] = key }
    }
  }
  END {
    if (keys) printf "%-6s %-6s %6s %10s %10s %10s %10s\n", "corner", "side", "seeds", "mean_ps", "sigma_ps", "least_ps", "largest_ps"
    for (k = 1; k <= keys; k++) {
      key = order[k]; m = sum[key] / n[key]
      sigma = n[key] > 1 ? sqrt((squares[key] - n[key] * m * m) / (n[key] - 1)) : 0
      split(key, part, " ")
      printf "%-6s %-6s %6d %10.2f %10.2f %10.2f %10.2f\n", part[1], part[2], n[key], m, sigma, low[key], high[key]
    }
  }' "$run/thresholds.txt" | tee "$run/seed_summary.txt"

[ -z "$missing" ] || fail "no threshold for:$missing"
[ $status -eq 0 ] || fail "a run failed, see the logs under $run"
! grep -q ' no$' "$run/thresholds.txt" || fail "a threshold lies outside $threshold_low to $threshold_high ps or is not clean"
