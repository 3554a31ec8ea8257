#!/usr/bin/env bash
# Runs one ngspice deck outside signoff, with the header that signoff would give at that corner.
# Usage: tools/spice_run.sh CORNER DECK RUN_FOLDER [param=value ...]
# The deck names the project root as @ROOT@ and the corner header as @HEADER@.
# VDD, TEMP, RES_SCALE, CAP_SCALE and WIRE_SCALE in the environment override the corner's own values.
set -euo pipefail

[ $# -ge 3 ] || { echo "usage: tools/spice_run.sh tt|ss|ff DECK RUN_FOLDER [param=value ...]" >&2; exit 2; }
corner=$1 deck=$2 run=$3
shift 3
root=$(cd "$(dirname "$0")/.." && pwd)
[ -f "$deck" ] || { echo "spice_run: no deck $deck" >&2; exit 2; }
source "$root/tools/corner_env.sh"
corner_env "$corner" "$run"
run=$SIGNOFF_DIR
if [ -n "${VDD:-}" ]; then sed -i "s/^\.param vdd=.*/.param vdd=$VDD/" "$run/header.spice"; fi
for assignment in "$@"; do echo ".param $assignment" >> "$run/header.spice"; done
sed -e "s|@ROOT@|$root|g" -e "s|@HEADER@|$run/header.spice|g" "$deck" > "$run/deck.sp"

cd "$run"
status=0
ngspice -b deck.sp > run.log 2>&1 || status=$?
if [ $status -ne 0 ] || grep -Eq '^\s*(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small' run.log; then
  echo "spice_run: $deck failed at $corner, see $run/run.log" >&2
  grep -E 'Error|ERROR|Fatal|aborted|Timestep' run.log | head -5 >&2
  exit 1
fi
cat run.log
