#!/usr/bin/env bash
# Draws doc/plots/phase_noise.png, the model's output phase noise by source in both modes at one
# corner, from a committed parameter file. Usage: tools/noise_plot.sh [PARAMS] [RUN_NAME]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
params=${1:-model/params/tt.params}
run_name=${2:-make model-params of $(sed -n '1s/.*, \(20[0-9-]*\),.*/\1/p' "$params")}
model=build/bin/ashvel_model
command -v gnuplot > /dev/null || { echo "noise_plot: gnuplot not found (apt-get install gnuplot-nox)" >&2; exit 1; }
[ -x "$model" ] || { echo "noise_plot: $model missing (make build)" >&2; exit 1; }
mkdir -p build/plots doc/plots
"$model" rows "$params" --noise-table build/plots/noise_table.txt > build/plots/noise_rows.txt 2> build/plots/noise_rows.err ||
  { cat build/plots/noise_rows.err >&2; exit 1; }
for mode in fallback injection; do
  awk -v m=$mode '$1 == m' build/plots/noise_table.txt > "build/plots/noise_$mode.dat"
  [ -s "build/plots/noise_$mode.dat" ] || { echo "noise_plot: no $mode rows in the noise table" >&2; exit 1; }
done
jitter_fallback=$(sed -n 's/^jitter_fallback_ps = //p' build/plots/noise_rows.txt)
jitter_injection=$(sed -n 's/^jitter_injection_ps = //p' build/plots/noise_rows.txt)

# SSB phase noise L(f) = S_phi / 2, columns 3 to 10 of the table
gnuplot <<PLOT
set terminal pngcairo size 900,420 font ",9" noenhanced
set output "doc/plots/phase_noise.png"
set multiplot layout 1,2 title "Output phase noise at 6 GHz by source, estimate from simulated sensitivities and device noise, flicker from BSIM-CMG defaults\n(loop model at $(sed -n "s/^corner = //p" "$params"), $run_name)"
set logscale x
set format x "%.0e"
set xrange [1e4:1.25e8]
set yrange [-180:-60]
set grid
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set key bottom left
L(s) = (s > 0) ? 10 * log10(s / 2) : NaN
do for [mode in "fallback injection"] {
  set title sprintf("%s mode, %s ps rms 10 kHz to 125 MHz", mode, mode eq "fallback" ? "$jitter_fallback" : "$jitter_injection")
  file = sprintf("build/plots/noise_%s.dat", mode)
  plot file using 2:(L(\$10)) with lines lw 2 lc rgb "black" title "total", \
       file using 2:(L(\$3)) with lines lc rgb "#1f77b4" title "ring", \
       file using 2:(L(\$4)) with lines lc rgb "#9467bd" title "reference to injector", \
       file using 2:(L(\$5)) with lines lc rgb "#8c564b" title "reference to detector", \
       file using 2:(L(\$6)) with lines lc rgb "#7f7f7f" title "divider and retimer", \
       file using 2:(L(\$7)) with lines lc rgb "#2ca02c" title "pump", \
       file using 2:(L(\$8)) with lines lc rgb "#d62728" title "R1", \
       file using 2:(L(\$9)) with lines lc rgb "#ff7f0e" title "R2"
}
unset multiplot
PLOT
echo "noise_plot: doc/plots/phase_noise.png from $params"
