#!/usr/bin/env bash
# Draws doc/plots/cold_start_hop.png, a model cold start at N = 24 and one hop to N = 16 with the
# sequencer logic, from a committed parameter file. Usage: tools/sequencer_plot.sh [PARAMS] [RUN_NAME]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
params=${1:-model/params/tt.params}
run_name=${2:-make model-params of $(sed -n '1s/.*, \(20[0-9-]*\),.*/\1/p' "$params")}
model=build/bin/ashvel_model
start=24
target=16
command -v gnuplot > /dev/null || { echo "sequencer_plot: gnuplot not found (apt-get install gnuplot-nox)" >&2; exit 1; }
[ -x "$model" ] || { echo "sequencer_plot: $model missing (make build)" >&2; exit 1; }
mkdir -p build/plots doc/plots

# TRACE
"$model" trace "$params" $start $target > build/plots/sequencer_trace.txt 2> build/plots/sequencer_trace.err ||
  { cat build/plots/sequencer_trace.err >&2; exit 1; }
awk 'NR > 2' build/plots/sequencer_trace.txt > build/plots/sequencer_trace.dat

# EVENT TIMES
# The trace writes NCODE 100 rows after the first injection lock row, and the hop ends at the
# first injection lock after the flag has dropped.
read -r cold_lock write hop_lock end < <(awk '
  $7 && !first { first = NR; cold = $1 }
  first && NR == first + 100 { write = $1 }
  write && !$7 { dropped = 1 }
  dropped && $7 && !hop { hop = $1 }
  { last = $1 }
  END { print cold, write, hop, last }' build/plots/sequencer_trace.dat)
[ -n "$hop_lock" ] || { echo "sequencer_plot: no hop to injection lock in the trace" >&2; exit 1; }
hop_time=$(awk -v a="$write" -v b="$hop_lock" 'BEGIN { printf "%.2f", b - a }')

# PLOT
gnuplot <<PLOT
set terminal pngcairo size 900,560 font ",9" noenhanced
set output "doc/plots/cold_start_hop.png"
file = "build/plots/sequencer_trace.dat"
set multiplot layout 3,2 columnsfirst margins 0.11,0.98,0.08,0.88 spacing 0.05,0.025 \
  title "Cold start at N = $start and a hop to N = $target\n(loop model with the sequencer logic at $(sed -n "s/^corner = //p" "$params"), $run_name)"
set grid
set style fill transparent solid 0.25 noborder
write_label = "NCODE write (N = $start to $target)"
phase_tics = "set ytics (\"off\" 0, \"bias\" 1, \"band cal\" 2, \"slope count\" 3, \"hop check\" 4, \"tracking\" 5, \"injection test\" 6, \"locked/held\" 7)"

do for [column = 1:2] {
  if (column == 1) {
    set xrange [0:$end]
    left = 1
    heading = sprintf("cold start, injection lock at %.2f us", $cold_lock)
  } else {
    set xrange [$write - 1:($write + 3 < $end ? $write + 3 : $end)]
    left = 0
    heading = "hop, injection lock $hop_time us after the write"
  }
  set arrow 1 from $write, graph 0 to $write, graph 1 nohead dt 2 lw 1.5 lc rgb "#d62728" front

  # vctrl
  set title heading
  unset key
  set format x ""
  unset xlabel
  set yrange [-0.02:0.42]
  set ytics 0.1
  set format y (left ? "%.1f" : "")
  if (left) {
    set ylabel "vctrl (V)"
    set label 1 write_label at $write, graph 0.12 right offset -0.6,0 tc rgb "#d62728" front
  } else {
    unset ylabel
    set label 1 write_label at $write, graph 0.12 left offset 0.6,0 tc rgb "#d62728" front
  }
  plot file using 1:2 with lines lw 1.5 lc rgb "#1f77b4" notitle
  unset label 1
  unset title

  # band and N
  set yrange [-1:33]
  set ytics 8
  set format y (left ? "%g" : "")
  if (left) { set ylabel "code" } else { unset ylabel }
  if (left) { set key top left horizontal opaque box samplen 2 } else { unset key }
  plot file using 1:3 with steps lw 1.5 lc rgb "#ff7f0e" title "band", \
       file using 1:(\$4 + 16) with steps lw 1.5 lc rgb "#9467bd" title "N"

  # phase and injection lock
  set format x "%g"
  set xlabel "time (us)"
  set yrange [-0.5:7.5]
  if (left) {
    eval phase_tics
    set key top left vertical opaque box samplen 2
  } else {
    set ytics 1
    unset key
  }
  unset ylabel
  plot file using 1:(\$7 > 0 ? 7.5 : -0.5) with filledcurves above y1=-0.5 lc rgb "#2ca02c" title "injection lock", \
       file using 1:5 with steps lw 1.5 lc rgb "black" title "phase"
}
unset multiplot
PLOT
echo "sequencer_plot: doc/plots/cold_start_hop.png from $params, injection lock at $cold_lock us, hop $hop_time us"
