#!/usr/bin/env bash
# Runs the loop bench outside signoff at one crossing of the ranges.
# Usage: tools/loop_crossing.sh ss_cold|ff_hot_low_vdd [RUN_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
source tools/corner_env.sh
case ${1:-} in
  ss_cold) corner=ss; export VDD=0.665 TEMP=-20 RES_SCALE=1.2 CAP_SCALE=1.2 ;;
  ff_hot_low_vdd) corner=ff; export VDD=0.665 TEMP=105 RES_SCALE=0.8 CAP_SCALE=0.8 ;;
  *) echo "usage: tools/loop_crossing.sh ss_cold|ff_hot_low_vdd [RUN_FOLDER]" >&2; exit 2 ;;
esac
export WIRE_SCALE=1.0
folder=${2:-build/loop_crossing/$1}
rm -rf "$folder"
corner_env "$corner" "$folder" ring_vco injector ref_buffer ref_delay pfd charge_pump cp_bias loop_filter \
  vctrl_preset tspc23 retimer out_buffer vctrl_monitor
benches/loop > "$SIGNOFF_DIR/figures.txt" 2> "$SIGNOFF_DIR/messages.txt" || {
  tail -n 5 "$SIGNOFF_DIR/messages.txt" >&2
  echo "loop_crossing: the loop bench failed at $1, see $SIGNOFF_DIR/messages.txt" >&2
  exit 1
}
cat "$SIGNOFF_DIR/figures.txt"
