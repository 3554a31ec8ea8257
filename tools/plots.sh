#!/usr/bin/env bash
# Draws the committed plots in doc/plots from the last sign-off simulation runs at tt.
# Usage: tools/plots.sh [RING_RUN_FOLDER] [LOOP_RUN_FOLDER] [RUN_NAME]
# RUN_NAME names the runs in the titles (for example "ring and loop benches of 2026-12-21").
# The folders default to those that `signoff sim signoff/ashvel.toml ring|loop --corner tt` leaves.
# WIRE_LOAD_RING names a ring run at double wire load, whose tt curves are drawn dashed beside them.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
ring=${1:-build/signoff/ashvel.sim.ring/spec/ring}
loop=${2:-build/signoff/ashvel.sim.loop/spec/loop/tt}
run_name=${3:-last sign-off simulation runs}
measure=build/bin/ashvel_measure
out=doc/plots
command -v gnuplot > /dev/null || { echo "plots: gnuplot not found (apt-get install gnuplot-nox)" >&2; exit 1; }
[ -x "$measure" ] || { echo "plots: $measure missing (make build)" >&2; exit 1; }
for file in "$loop/acquire_fallback.txt" \
  "$loop/settle_fallback.txt" "$loop/settle_injection.txt" \
  "$loop/step_fallback.txt" "$loop/step_fallback_opposite.txt" "$loop/step_injection.txt" "$loop/spur.txt"; do
  [ -f "$file" ] || { echo "plots: no $file" >&2; exit 1; }
done
mkdir -p "$out" build/plots

# TUNING CURVES
# A run folder's corner subfolders are tt_temp_T, with _wire_scale_S added when the run set it.
tuning_table() {
  local folder
  folder=$(ls -d "$1"/tt_temp_"$2" "$1"/tt_temp_"$2"_wire_scale_* 2> /dev/null | head -n 1 || true)
  [ -n "$folder" ] && [ -f "$folder/tuning.csv" ] || { echo "plots: no tt tuning table at $2 C in $1" >&2; return 1; }
  awk -F, 'NR > 1 { print $1, $2, $3 }' "$folder/tuning.csv" | sort -k1,1n -k2,2n |
    awk 'NR > 1 && $1 != band { print "" } { print; band = $1 }'
}
for temp in -20 105; do
  tuning_table "$ring" $temp > "build/plots/tuning_$temp.dat"
  if [ -n "${WIRE_LOAD_RING:-}" ]; then tuning_table "$WIRE_LOAD_RING" $temp > "build/plots/tuning_x2_$temp.dat"; fi
done
double_curves=""
if [ -n "${WIRE_LOAD_RING:-}" ]; then
  double_curves=', "build/plots/tuning_x2_-20.dat" using 2:3 with lines dt 2 lc rgb "#1f77b4" title "-20 C, 2x wire load", "build/plots/tuning_x2_105.dat" using 2:3 with lines dt 2 lc rgb "#d62728" title "105 C, 2x wire load"'
fi
gnuplot <<PLOT
set terminal pngcairo size 720,480 font ",10"
set output "$out/tuning.png"
set title "Ring tuning at tt, every band run (ring bench, schematic, $run_name)"
set xlabel "vctrl (V)"
set ylabel "frequency (GHz)"
set grid
set yrange [2:15]
set arrow from 0.2,4 to 0.45,4 nohead dt 2
set arrow from 0.2,7.5 to 0.45,7.5 nohead dt 2
plot "build/plots/tuning_-20.dat" using 2:3 with lines lc rgb "#1f77b4" title "-20 C", \
     "build/plots/tuning_105.dat" using 2:3 with lines lc rgb "#d62728" title "105 C"$double_curves
PLOT

# LOCK TRANSIENTS
# Left: the pull-in from the presets. Middle: the settled runs. Right: the transistor runs from the
# settled states. The first two are the phase model of ring and dividers with every other block as
# transistors.
half=$(sed -n 's/^\.param vdd=//p' "$loop/header.spice" | awk '{ print $1 / 2 }')
for run in acquire_fallback settle_fallback settle_injection step_fallback step_fallback_opposite step_injection spur; do
  from=$(sed -n 's/^detector_from_s = //p' "$loop/$run.window")
  [ -n "$from" ] || { echo "plots: no detector window in $loop/$run.window" >&2; exit 1; }
  "$measure" phase --ref ref_pfd --div div_pfd --threshold "$half" --from-s "$from" "$loop/$run.txt" |
    sed -n 's/^phase_error_\([0-9]*\)_ps = \(.*\)/\1 \2/p' > "build/plots/$run.phase"
done
gnuplot <<PLOT
set terminal pngcairo size 1200,420 font ",10"
set output "$out/lock.png"
set multiplot layout 1,3 title "Detector-input phase error, tt, N = 24 (loop bench, schematic, $run_name)"
set grid
set xlabel "reference cycle"
set ylabel "phase error (ps)"
set title "Pull-in from the mid preset, fallback"
plot "build/plots/acquire_fallback.phase" using 1:2 with lines lw 2 title "fallback", \
     30 with lines dt 2 lc rgb "#888888" title "enable window", -30 with lines dt 2 lc rgb "#888888" notitle
set title "Settled runs from the lock point"
plot "build/plots/settle_fallback.phase" using 1:2 with lines lw 2 title "fallback", \
     "build/plots/settle_injection.phase" using 1:2 with lines lw 2 title "injection"
set title "Transistor runs from the settled states"
plot "build/plots/step_fallback.phase" using 1:2 with linespoints pt 7 ps 0.5 title "fallback, +20 ps", \
     "build/plots/step_fallback_opposite.phase" using 1:2 with linespoints pt 7 ps 0.5 title "fallback, -20 ps", \
     "build/plots/step_injection.phase" using 1:2 with linespoints pt 7 ps 0.5 title "injection, +20 ps", \
     "build/plots/spur.phase" using 1:2 with linespoints pt 7 ps 0.5 title "injection, no step"
unset multiplot
PLOT
echo "plots: wrote $out/tuning.png and $out/lock.png"
