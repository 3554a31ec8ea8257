#!/usr/bin/env bash
# Path mismatch m and beta over the mismatch seeds, from benches/injector.sp near 6 GHz (N = 24).
# Usage: tools/path_mismatch.sh RUN_FOLDER
# PATH_MISMATCH_CORNERS (ss tt unless given), PATH_MISMATCH_SEEDS (1 to 20), PATH_MISMATCH_CELLS and
# PATH_MISMATCH_KEEP (a regular expression on cell.device whose offsets are kept) select the draw, and
# PATH_MISMATCH_LAGS the lags of the phase response (ps). PATH_MISMATCH_NOMINAL=0 leaves out the run
# without mismatch, and PATH_MISMATCH_JUDGE_ONLY=1 prints the figures again from the run folder.
set -euo pipefail

[ $# -eq 1 ] || { echo "usage: tools/path_mismatch.sh RUN_FOLDER" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
cd "$root"
bench_name=path_mismatch
fail() { echo "$bench_name: $*" >&2; exit 1; }
measure=$root/build/bin/ashvel_measure
[ -x "$measure" ] || fail "measurement tool $measure is missing (run make build)"
source tools/corner_env.sh
source benches/lib/mismatch.sh
source tools/path_deck.sh

corners=${PATH_MISMATCH_CORNERS:-ss tt}
seeds=${PATH_MISMATCH_SEEDS:-$mismatch_seeds}
cells=${PATH_MISMATCH_CELLS:-ref_buffer,ref_delay,injector,ring_vco,retimer}
keep=${PATH_MISMATCH_KEEP:-}
lags=${PATH_MISMATCH_LAGS:--5 0 5}
nominal=${PATH_MISMATCH_NOMINAL:-1}
first=0
[ "$nominal" != 0 ] || first=""
deck_cells="cp_bias ref_buffer injector ring_vco retimer ref_delay"

operating_point() {
  local point
  point=$(path_operating_point "$1")
  [ -n "$point" ] || fail "no operating point for corner '$1'"
  echo "$point"
}

# OFFSETS OF ONE GROUP
# The draw of a device depends on the seed and its own name alone, so removing the other devices'
# offsets leaves exactly the group's share of the full draw.
keep_offsets() {
  awk -v keep="$1" '
    tolower($1) == ".subckt" { cell = tolower($2) }
    tolower($1) == ".ends" { cell = "" }
    /delvtrand=/ && (cell "." tolower($1)) !~ keep { sub(/ delvtrand=[-+0-9.eE]+/, "") }
    { print }' "$2" > "$2.kept"
  mv "$2.kept" "$2"
}

# ONE SEED
# Seed 0 is the nominal run. The deck is the injector bench with its cells replaced by the drawn netlist.
# Its lag sweep is cut to the three points that m and beta take, because a seed at the bench's nine
# lags took 5.7 CPU minutes at tt.
# Prints: seed m_ps beta pulse_width_ps free_f_ghz
run_seed() {
  local corner=$1 seed=$2 folder=$3 band vctrl netlist
  read -r band vctrl <<< "$(operating_point "$corner")"
  mkdir -p "$folder"
  netlist=$folder/netlist.sp
  if [ "$seed" = 0 ]; then
    cp "$SIGNOFF_NETLIST" "$netlist"
  else
    mismatch_netlist "$seed" "$cells" "$netlist"
    [ -z "$keep" ] || keep_offsets "$keep" "$netlist"
  fi
  path_deck "$netlist" "$lags" "$folder/deck.sp" || fail "$corner seed $seed: no deck"
  tools/spice_run.sh "$corner" "$folder/deck.sp" "$folder/run" "code=$band" "vc=$vctrl" > /dev/null ||
    fail "$corner seed $seed: injector bench failed, see $folder/run/run.log"
  # A failed measure keeps its old value, so any failure in the log fails the seed.
  ! grep -Eiq 'fail|out of interval' "$folder/run/run.log" ||
    fail "$corner seed $seed: a measure failed, see $folder/run/run.log"
  awk -v seed="$seed" '
    $1 == "free_f_ghz" { f = $2 }
    $1 == "pulse_width_ps" { width = $2 }
    $1 == "prc" { advance[$3] = $5; mismatch[$3] = $9 }
    END {
      if (mismatch[0] == "") exit 1
      beta = (-5 in advance) && (5 in advance) ? sprintf("%.4f", (advance[5] - advance[-5]) / 10) : "none"
      printf "%s %.3f %s %.2f %s\n", seed, mismatch[0], beta, width, f
    }' "$folder/run/run.log" || fail "$corner seed $seed: no m or beta in $folder/run/run.log"
}

# CORNERS
# Two ngspice processes run at once, one while the machine runs seven or more. Every seed runs before a
# failure is reported.
status=0
for corner in $corners; do
  base=$run/$corner
  if [ -z "${PATH_MISMATCH_JUDGE_ONLY:-}" ]; then
    mkdir -p "$base"
    corner_env "$corner" "$base" $deck_cells
    times > "$base/times_before.txt"
    running=0
    for seed in $first $seeds; do
      limit=2
      [ "$(pgrep -c ngspice || true)" -lt 7 ] || limit=1
      while [ $running -ge $limit ]; do
        wait -n || true
        running=$((running - 1))
      done
      (run_seed "$corner" "$seed" "$base/seed_$seed" > "$base/seed_$seed.result") 2> "$base/seed_$seed.messages" &
      running=$((running + 1))
    done
    wait || true
    times > "$base/times_after.txt"
  fi

  failed=""
  : > "$base/seeds.txt"
  for seed in $seeds; do
    if [ -s "$base/seed_$seed.result" ]; then cat "$base/seed_$seed.result" >> "$base/seeds.txt"; else failed="$failed $seed"; fi
  done
  [ "$nominal" = 0 ] || [ -s "$base/seed_0.result" ] || failed="$failed 0"
  # A seed that failed is reported and left out of the statistics.
  for seed in $failed; do sed "s/^/$corner seed $seed: /" "$base/seed_$seed.messages" | tail -n 3 >&2; done
  [ -z "$failed" ] || status=1

  # STATISTICS
  awk '{ print $1, $2 }' "$base/seeds.txt" > "$base/m.txt"
  awk '{ print $1, $3 }' "$base/seeds.txt" > "$base/beta.txt"
  read -r count m_mean m_sigma worst_seed worst_m <<< "$(seed_statistics "$base/m.txt")"
  beta_mean=none beta_sigma=none
  if ! grep -q none "$base/beta.txt"; then
    read -r _ beta_mean beta_sigma _ _ <<< "$(seed_statistics "$base/beta.txt")"
  fi
  m_nominal=none beta_nominal=none f_nominal=none
  [ "$nominal" = 0 ] || [ ! -s "$base/seed_0.result" ] || read -r _ m_nominal beta_nominal _ f_nominal < "$base/seed_0.result"
  cpu=$(awk 'FNR == 2 { t = 0; for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); t += part[1] * 60 + part[2] } if (NR == FNR) before = t; else after = t }
    END { printf "%.1f", after - before }' "$base/times_before.txt" "$base/times_after.txt")
  {
    echo "corner = $corner"
    echo "operating_point = band $(operating_point "$corner" | sed 's/ /, vctrl /') V, nominal $f_nominal GHz"
    echo "cells = $cells${keep:+, offsets kept on $keep}"
    echo "seed m_ps beta pulse_width_ps free_f_ghz"
    cat "$base/seeds.txt"
    echo "m_nominal_ps = $m_nominal"
    echo "beta_nominal = $beta_nominal"
    echo "seeds = $count${failed:+, failed:$failed}"
    printf 'm_mean_ps = %.3f\nm_sigma_ps = %.3f\n' "$m_mean" "$m_sigma"
    awk -v m="$m_mean" -v s="$m_sigma" 'BEGIN { if (m < 0) m = -m; printf "m_3sigma_ps = %.3f\n", m + 3 * s }'
    echo "m_worst_seed = $worst_seed at $worst_m ps"
    if [ "$beta_mean" != none ]; then
      printf 'beta_mean = %.4f\nbeta_sigma = %.4f\n' "$beta_mean" "$beta_sigma"
      awk -v m="$m_mean" -v s="$m_sigma" -v b="$beta_mean" 'BEGIN { if (m < 0) m = -m; printf "drift_3sigma_ps = %.3f\n", b * (m + 3 * s) / (1 - b) }'
    fi
    echo "cpu_s = $cpu"
  } | tee "$base/figures.txt"
  echo
done
[ $status -eq 0 ] || fail "seeds failed, see above"
