#!/usr/bin/env bash
# vctrl drop over the first reference cycles after the pump is enabled from its idle operating point.
# Usage: tools/pump_enable.sh RUN_FOLDER [tt|ss|ff ...]
# PUMP_CELLS names another folder of charge_pump.sp and cp_bias.sp to compare a candidate.
# PUMP_ENABLE_START=op starts the run from the whole deck's operating point in place of the loop
# bench's uic start.
set -euo pipefail

[ $# -ge 1 ] || { echo "usage: tools/pump_enable.sh RUN_FOLDER [tt|ss|ff ...]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
shift
corners=${*:-tt ss ff}
cells=$(cd "${PUMP_CELLS:-$root/spice}" && pwd)
start=${PUMP_ENABLE_START:-uic}
[ "$start" = uic ] || [ "$start" = op ] || { echo "pump_enable: PUMP_ENABLE_START is uic or op" >&2; exit 2; }

fail() { echo "pump_enable: $*" >&2; exit 1; }

# DECKS
cell_paths=(-e "s|@ROOT@/spice/charge_pump.sp|$cells/charge_pump.sp|" -e "s|@ROOT@/spice/cp_bias.sp|$cells/cp_bias.sp|")
sed "${cell_paths[@]}" "$root/benches/pump_enable_op.sp" > "$run/pump_enable_op.sp"
sed "${cell_paths[@]}" "$root/benches/pump_enable.sp" > "$run/pump_enable.sp"
[ "$start" = uic ] || sed -i 's/^\(tran .*\) uic$/\1/' "$run/pump_enable.sp"

for corner in $corners; do
  # Idle operating point, kept as initial conditions under the loop bench's node filter
  "$root/tools/spice_run.sh" "$corner" "$run/pump_enable_op.sp" "$run/${corner}_op" > /dev/null
  awk '/^(xpump|xbias)\.[a-z0-9_]+ = / || /^(pbias|nbias|refbias) = / { printf ".ic v(%s)=%s\n", $1, $3 }' \
    "$run/${corner}_op/run.log" > "$run/bias_ic.sp"
  [ -s "$run/bias_ic.sp" ] || fail "no node voltages in $run/${corner}_op/run.log"
  mkdir -p "$run/$corner"
  cp "$run/bias_ic.sp" "$run/$corner/bias_ic.sp"

  "$root/tools/spice_run.sh" "$corner" "$run/pump_enable.sp" "$run/$corner" > /dev/null
  reached=$(sed -n 's/^end_time_reached = //p' "$run/$corner/run.log")
  awk -v r="${reached:-0}" 'BEGIN { exit !(r >= 41.99e-9) }' || fail "$corner stopped at ${reached:-an unknown time}"
  grep -E '^(vctrl_change_mv_[0-9]+|enable_drop_mv|enable_drop_largest_mv|dump_offset_(before|after)_mv|nb_adj_change_mv|pbias_change_mv) = ' \
    "$run/$corner/run.log" | sed "s/^/$corner /"
done
