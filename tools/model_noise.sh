#!/usr/bin/env bash
# Noise rows of the model at one corner outside signoff, with their figures, CPU and wall time.
# Usage: tools/model_noise.sh CORNER [BAND VCTRL] [FOLDER]
# Without BAND and VCTRL the corner's operating point near 6 GHz is used (tools/path_deck.sh).
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
source tools/corner_env.sh
source tools/path_deck.sh
source benches/lib/model_noise.sh

corner=${1:?usage: tools/model_noise.sh CORNER [BAND VCTRL] [FOLDER]}
if [ $# -ge 3 ]; then
  band=$2 vctrl=$3 folder=${4:-build/model_noise/$corner}
else
  read -r band vctrl < <(path_operating_point "$corner")
  folder=${2:-build/model_noise/$corner}
fi
[ -n "${band:-}" ] || { echo "model_noise: no operating point for corner $corner" >&2; exit 2; }

corner_env "$corner" "$folder" ring_vco injector tspc23 retimer out_buffer ref_buffer ref_delay pfd charge_pump cp_bias

start=$(date +%s.%N)
model_noise_rows "$band" "$vctrl" > "$folder/rows.txt"
wall=$(awk -v s="$start" -v e="$(date +%s.%N)" 'BEGIN { printf "%.1f", e - s }')
times > "$folder/times.txt"
cpu=$(awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$folder/times.txt")

cat "$folder/rows.txt"
echo "# corner $corner, band $band, vctrl $vctrl, vdd $SIGNOFF_VDD, temp $SIGNOFF_TEMP, FARM_NGSPICE=${FARM_NGSPICE:-0}"
sed 's/^/# /' "$folder/noise/figures.txt"
echo "# cpu_s $cpu wall_s $wall"
