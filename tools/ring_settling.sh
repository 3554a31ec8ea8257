#!/usr/bin/env bash
# Settling of the ring bench's runs: frequency over the bench's crossing window against crossings 20 to 30.
# Usage: tools/ring_settling.sh RUN_FOLDER CORNER TEMP
set -euo pipefail

[ $# -eq 3 ] || { echo "usage: tools/ring_settling.sh RUN_FOLDER CORNER TEMP" >&2; exit 2; }
run=$1
corner=$2
temp=$3
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
source tools/corner_env.sh
measure=$root/build/bin/ashvel_measure
[ -x "$measure" ] || { echo "ring_settling: $measure is missing (run make build)" >&2; exit 1; }
TEMP=$temp corner_env "$corner" "$run" ring_vco injector tspc23 retimer out_buffer
folder=$SIGNOFF_DIR
crossings=30

# DECK
# The bench's circuit and start, 30 rising crossings of n1 within 13 ns at a 1.8 ps step (55 steps a
# cycle at 10 GHz).
# Each run starts from its own operating point, as in the bench.
{
  sed -n '1,/^\.control/p' benches/ring_tuning.sp | sed -e '$d' -e '/@NODESET@/d' -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|"
  echo ".control"
  echo "set noaskquit"
  echo "save n1 vdd"
  echo "op"
  echo "let threshold = v(vdd)/2"
  echo "set threshold = \"\$&threshold\""
  for band in 8 16 24 31; do
    for vctrl in 0.2 0.45; do
      for bit in 0 1 2 3 4; do
        echo "alter vband$bit dc = $(awk -v l=$(( (band >> bit) & 1 )) -v v="$SIGNOFF_VDD" 'BEGIN { print l * v }')"
      done
      echo "alter vcontrol dc = $vctrl"
      echo "tran 1.8p 13n 0 1.8p"
      line="echo \"CROSSINGS $band,$vctrl"
      for k in $(seq 1 $crossings); do
        echo "let c$k = -1"
        echo "meas tran c$k when v(n1)=\$threshold rise=$k"
        line="$line,\$&c$k"
      done
      echo "$line\""
      echo "destroy all"
    done
  done
  echo ".endc"
  echo ".end"
} > "$folder/settling.sp"

(cd "$folder" && ngspice -b settling.sp > settling.log 2>&1) || { echo "ring_settling: ngspice failed, see $folder/settling.log" >&2; exit 1; }
if grep -Eq '^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small' "$folder/settling.log"; then
  echo "ring_settling: ngspice error, see $folder/settling.log" >&2
  exit 1
fi
{
  echo "band,vctrl_v,crossings_s"
  sed -n 's/^CROSSINGS //p' "$folder/settling.log"
} > "$folder/crossings.csv"
[ "$(grep -c '^CROSSINGS ' "$folder/settling.log")" -eq 8 ] || { echo "ring_settling: missing runs in $folder/settling.log" >&2; exit 1; }

# WINDOWS
# The bench's window before (3rd to 10th crossing) and now (4th to 7th)
"$measure" window-error --start 3 --end 10 --reference-start 20 --reference-end 30 "$folder/crossings.csv" |
  sed 's/^window_error/before_error/'
"$measure" window-error --start 4 --end 7 --reference-start 20 --reference-end 30 "$folder/crossings.csv" |
  sed 's/^window_error/now_error/'
