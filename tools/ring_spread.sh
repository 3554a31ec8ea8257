#!/usr/bin/env bash
# Corner spread of the ring: frequency at bands 0, 16 and 31, mid vctrl, at tt, ss and ff, each at -20 and 105 C.
# Usage: tools/ring_spread.sh RUN_FOLDER [--full]
# With --full it runs benches/ring itself at the six conditions and also prints their two-band cover.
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

# One condition, in its own folder. Prints "corner,temp,band,vctrl,frequency_hz" lines.
condition() {
  local corner=$1 temp=$2 folder=$run/${1}_${2}
  (
    TEMP=$temp corner_env "$corner" "$folder" $cells
    if [ "$full" = --full ]; then
      benches/ring > "$folder/figures.txt" 2> "$folder/stderr.txt" || { cat "$folder/stderr.txt" >&2; exit 1; }
      sed -n 's/^f_b\([0-9]*\)_v\([0-9]*\)_ghz = \(.*\)/\1 \2 \3/p' "$folder/figures.txt" |
        awk -v c="$corner" -v t="$temp" '{ printf "%s,%s,%d,%.3f,%.6e\n", c, t, $1, $2 / 1000, $3 * 1e9 }'
    else
      sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" \
        -e "s|@BANDS@|0 16 31|" -e "s|@CONTROLS@|0.325|" benches/ring_tuning.sp > "$folder/spread.sp"
      (cd "$folder" && ngspice -b spread.sp > spread.log 2>&1) || { echo "ring_spread: ngspice failed, see $folder/spread.log" >&2; exit 1; }
      if grep -Ev 'Error: measure +(first|last) +when\(WHEN\) : out of interval' "$folder/spread.log" |
        grep -Eq '^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small'; then
        echo "ring_spread: ngspice error, see $folder/spread.log" >&2
        exit 1
      fi
      grep '^ROW ' "$folder/spread.log" | sed 's/^ROW //' |
        awk -F, -v c="$corner" -v t="$temp" '$3 <= 0 || $5 < $6 * 0.9999 { exit 1 } { print c "," t "," $1 "," $2 "," $3 }' ||
        { echo "ring_spread: a run failed at $corner $temp C, see $folder/spread.log" >&2; exit 1; }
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
  $4 == 0.325 && ($3 == 0 || $3 == 16 || $3 == 31) {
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
if [ "$full" = --full ]; then
  for corner in tt ss ff; do
    for temp in -20 105; do
      sed -n 's/^\(two_band_[a-z]*_ghz\) = /\1 /p' "$run/${corner}_${temp}/figures.txt" |
        awk -v c="$corner" -v t="$temp" '{ printf "%s_%s_%s = %s\n", $1, c, (t < 0 ? "m20" : t), $2 }'
    done
  done
fi
