#!/usr/bin/env bash
# Path mismatch m with fixed threshold offsets on named devices, every other device nominal.
# Usage: tools/path_offset.sh CORNER RUN_FOLDER "cell.device=volts ..." [LAGS]
# The deck is the one tools/path_mismatch.sh builds (3.8 ns), at its band and vctrl near 6 GHz unless
# BAND and VC are given. LAGS are the lags of the phase response in ps (0 unless given). VDD, TEMP,
# RES_SCALE and CAP_SCALE override the corner, as in tools/spice_run.sh.
set -euo pipefail

[ $# -ge 3 ] || { echo "usage: tools/path_offset.sh CORNER RUN_FOLDER \"cell.device=volts ...\" [LAGS]" >&2; exit 2; }
corner=$1 offsets=$3 lags=${4:-0}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$2"
folder=$(cd "$2" && pwd)
cd "$root"
source tools/corner_env.sh
source tools/path_deck.sh

point=$(path_operating_point "$corner")
[ -n "$point" ] || { echo "path_offset: no operating point for corner '$corner'" >&2; exit 2; }
read -r band vctrl <<< "$point"

# NETLIST WITH THE OFFSETS
corner_env "$corner" "$folder/cells" cp_bias ref_buffer injector ring_vco retimer ref_delay
netlist=$folder/netlist.sp
awk -v offsets="$offsets" '
  BEGIN {
    n = split(offsets, item, " ")
    for (i = 1; i <= n; i++) { split(item[i], pair, "="); offset[tolower(pair[1])] = pair[2] }
  }
  tolower($1) == ".subckt" { cell = tolower($2) }
  tolower($1) == ".ends" { cell = "" }
  {
    key = cell "." tolower($1)
    if (key in offset) { sub(/ *\$.*/, ""); $0 = $0 " delvtrand=" offset[key]; used[key] = 1 }
    print
  }
  END { for (key in offset) if (!(key in used)) { print "path_offset: no device " key > "/dev/stderr"; exit 1 } }' \
  "$SIGNOFF_NETLIST" > "$netlist"

# DECK AND RUN
path_deck "$netlist" "$lags" "$folder/deck.sp"
tools/spice_run.sh "$corner" "$folder/deck.sp" "$folder/run" "code=${BAND:-$band}" "vc=${VC:-$vctrl}" > /dev/null
grep -E '^(free_f_ghz|pulse_width_ps|prc) ' "$folder/run/run.log"
