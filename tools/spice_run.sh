#!/usr/bin/env bash
# Runs one ngspice deck outside signoff, with the header that signoff would give at that corner.
# Usage: tools/spice_run.sh CORNER DECK RUN_FOLDER [param=value ...]
# The deck names the project root as @ROOT@ and the corner header as @HEADER@.
set -euo pipefail

[ $# -ge 3 ] || { echo "usage: tools/spice_run.sh tt|ss|ff DECK RUN_FOLDER [param=value ...]" >&2; exit 2; }
corner=$1 deck=$2 run=$3
shift 3
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?spice_run: PDK_ROOT is not set}"
case $corner in
  tt) models=7nm_TT.pm vdd=0.70 temp=25 res=1.0 cap=1.0 ;;
  ss) models=7nm_SS.pm vdd=0.665 temp=105 res=1.2 cap=1.2 ;;
  ff) models=7nm_FF.pm vdd=0.735 temp=-20 res=0.8 cap=0.8 ;;
  *) echo "spice_run: unknown corner '$corner'" >&2; exit 2 ;;
esac
[ -f "$deck" ] || { echo "spice_run: no deck $deck" >&2; exit 2; }

mkdir -p "$run"
run=$(cd "$run" && pwd)
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$run/.spiceinit"
{
  echo "* $corner"
  echo ".include $PDK_ROOT/asap7/models/ngspice/$models"
  echo ".option seed=1"
  echo ".temp ${TEMP:-$temp}"
  echo ".param vdd=${VDD:-$vdd}"
  echo ".param res_scale=$res"
  echo ".param cap_scale=$cap"
  echo ".param wire_scale=${WIRE_SCALE:-1.0}"
  for assignment in "$@"; do echo ".param $assignment"; done
} > "$run/header.spice"
sed -e "s|@ROOT@|$root|g" -e "s|@HEADER@|$run/header.spice|g" "$deck" > "$run/deck.sp"

cd "$run"
status=0
SPICE_USERINIT_DIR=$run ngspice -b deck.sp > run.log 2>&1 || status=$?
if [ $status -ne 0 ] || grep -Eq '^\s*(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small' run.log; then
  echo "spice_run: $deck failed at $corner, see $run/run.log" >&2
  grep -E 'Error|ERROR|Fatal|aborted|Timestep' run.log | head -5 >&2
  exit 1
fi
cat run.log
