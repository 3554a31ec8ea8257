#!/usr/bin/env bash
# Corner spread of the ring: frequency at bands 0, 16 and 31, vctrl 0.325 V, at tt, ss and ff, each at -20 and 105 C.
# Usage: tools/ring_spread.sh RUN_FOLDER [--full]
# With --full it also runs benches/ring at the six conditions and prints their cover, slope and CPU figures.
set -euo pipefail

[ $# -ge 1 ] || { echo "usage: tools/ring_spread.sh RUN_FOLDER [--full]" >&2; exit 2; }
run=$1
full=${2:-}
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
source tools/corner_env.sh
mkdir -p "$run"
run=$(cd "$run" && pwd)
cells="ring_vco injector tspc23 retimer out_buffer"

# Spread deck: the ring bench's circuit with three fixed runs, measured over the bench's window (4th to
# 7th rising crossing). The 1.2 ps step gives 50 steps a cycle up to 16 GHz.
spread_deck() {
  local band bit level
  sed -n '1,/^\.control/p' benches/ring_tuning.sp | sed -e '$d' -e '/@NODESET@/d' -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|"
  echo ".control"
  echo "set noaskquit"
  echo "save n1 vdd"
  echo "op"
  echo "let threshold = v(vdd)/2"
  echo "set threshold = \"\$&threshold\""
  echo "alter vcontrol dc = 0.325"
  for band in 0:0.9e-9 16:2.0e-9 31:3.2e-9; do
    for bit in 0 1 2 3 4; do
      level=$(( (${band%%:*} >> bit) & 1 ))
      echo "alter vband$bit dc = $(awk -v l=$level -v v="$SIGNOFF_VDD" 'BEGIN { print l * v }')"
    done
    echo "tran 1.2p ${band#*:} 0 1.2p"
    echo "let first = -1"
    echo "let final = -1"
    echo "meas tran first when v(n1)=\$threshold rise=4"
    echo "meas tran final when v(n1)=\$threshold rise=7"
    echo "let reached = time[length(time)-1]"
    echo "let frequency = -1"
    echo "if (first gt 0) and (final gt first)"
    echo "  let frequency = 3/(final - first)"
    echo "end"
    echo "echo \"ROW ${band%%:*},0.325,\$&frequency,0,\$&reached,${band#*:}\""
    echo "destroy all"
  done
  echo ".endc"
  echo ".end"
}

# One condition, in its own folder. Prints "corner,temp,band,vctrl,frequency_hz" lines.
condition() {
  local corner=$1 temp=$2 folder=$run/${1}_${2}
  (
    TEMP=$temp corner_env "$corner" "$folder" $cells
    spread_deck > "$folder/spread.sp"
    (cd "$folder" && ngspice -b spread.sp > spread.log 2>&1) || { echo "ring_spread: ngspice failed, see $folder/spread.log" >&2; exit 1; }
    if grep -Ev 'Error: measure +(first|final) +when\(WHEN\) : out of interval' "$folder/spread.log" |
      grep -Eq '^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small'; then
      echo "ring_spread: ngspice error, see $folder/spread.log" >&2
      exit 1
    fi
    [ "$(grep -c '^ROW ' "$folder/spread.log")" -eq 3 ] || { echo "ring_spread: missing runs in $folder/spread.log" >&2; exit 1; }
    grep '^ROW ' "$folder/spread.log" | sed 's/^ROW //' |
      awk -F, -v c="$corner" -v t="$temp" '$3 <= 0 || $5 < $6 * 0.9999 { exit 1 } { print c "," t "," $1 "," $2 "," $3 }' ||
      { echo "ring_spread: a run failed at $corner $temp C, see $folder/spread.log" >&2; exit 1; }
    if [ "$full" = --full ]; then
      benches/ring > "$folder/figures.txt" 2> "$folder/stderr.txt" || { cat "$folder/stderr.txt" >&2; exit 1; }
    fi
  ) > "$run/${corner}_${temp}.csv"
}

# SIX CONDITIONS, TWO AT A TIME
for corner in tt ss ff; do
  condition "$corner" -20 &
  cold=$!
  condition "$corner" 105 &
  hot=$!
  wait $cold || { echo "ring_spread: $corner -20 C failed" >&2; exit 1; }
  wait $hot || { echo "ring_spread: $corner 105 C failed" >&2; exit 1; }
done

# SPREAD
cat "$run"/{tt,ss,ff}_{-20,105}.csv > "$run/spread.csv"
awk -F, '
  {
    band = $3 + 0
    if (!(band in high) || $5 > high[band]) high[band] = $5
    if (!(band in low) || $5 < low[band]) low[band] = $5
  }
  END {
    worst = 0
    for (band in high) {
      s = high[band] / low[band]
      printf "spread_b%02d = %.4f\n", band, s
      if (s > worst) worst = s
    }
    printf "spread_worst = %.4f\n", worst
  }' "$run/spread.csv" | sort

# BENCH FIGURES
if [ "$full" = --full ]; then
  for corner in tt ss ff; do
    for temp in -20 105; do
      grep -E '^(two_band_[a-z]+_ghz|bands_run|band_first|band_last|fine_range_min_pct|band_step_max_pct|fine_range_steps_min|slope_ratio_max|kvco_f_m[a-z]+_per_v|ring_power_b16_mid_mw|bench_cpu_s) = ' \
        "$run/${corner}_${temp}/figures.txt" |
        awk -v c="$corner" -v t="$temp" '{ printf "%s_%s_%s = %s\n", $1, c, (t < 0 ? "m20" : t), $3 }'
    done
  done
fi
