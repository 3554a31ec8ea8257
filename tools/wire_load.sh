#!/usr/bin/env bash
# Runs every bench that holds a row at 1x and at 2x wire load on the ring, the injector and the first
# divider cell, then each block's shortest bench at tt, ss and ff at both loads, and writes
# doc/wire_load.rst from the results (tools/wire_load_report.sh).
# Usage: tools/wire_load.sh RUN_FOLDER [BENCH ...]
# Named benches (ring model loop pump buffer blocks) are run again at both loads into an existing run
# folder, and the rest are kept. WIRE_LOAD_JOBS sets how many sign-off simulations run at once (3 unless given), each with up to three
# corners side by side.
set -euo pipefail

[ $# -ge 1 ] || { echo "usage: tools/wire_load.sh RUN_FOLDER [BENCH ...]" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
mkdir -p "$1"
run=$(cd "$1" && pwd)
shift
only=" ${*:-ring model loop pump buffer blocks} "
for bench in $only; do
  case " ring model loop pump buffer blocks " in *" $bench "*) ;; *) echo "wire_load: unknown bench '$bench'" >&2; exit 2 ;; esac
done
jobs=${WIRE_LOAD_JOBS:-3}
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "wire_load: WIRE_LOAD_JOBS '$jobs' is not a count" >&2; exit 2; }
for tool in signoff ngspice gnuplot; do
  command -v "$tool" > /dev/null || { echo "wire_load: $tool not found" >&2; exit 2; }
done
[ -x build/bin/ashvel_measure ] && [ -x build/bin/ashvel_model ] || { echo "wire_load: run make build first" >&2; exit 2; }

# RUN RECORD
# Written for each job, since a job can be run again on a later commit.
record() {
  {
    echo "date = $(date -u '+%Y-%m-%d %H:%M')"
    echo "commit = $(git rev-parse --short HEAD)"
    echo "tree = $(if [ -z "$(git status --porcelain -- spice benches model measure tools signoff)" ]; then echo clean; else echo changed; fi)"
    echo "ngspice = $( [ "${FARM_NGSPICE:-0}" = 1 ] && echo 'faster build (FARM_NGSPICE=1)' || echo stock)"
    echo "cores = $(nproc)"
  } > "$1.run"
}

# Runs one sign-off simulation into its own folder and records its exit status and CPU.
# Usage: simulate NAME BENCH SCALE
simulate() {
  local name=$1 bench=$2 scale=$3 folder=$run/$1 status=0 start
  rm -rf "$folder"
  mkdir -p "$folder"
  record "$folder"
  start=$(date +%s)
  times > "$folder.times_before"
  signoff sim signoff/ashvel.toml "$bench" --at "wire_scale=$scale" --out "$folder" -j 3 > "$folder.log" 2>&1 || status=$?
  times > "$folder.times_after"
  echo "$status $(( $(date +%s) - start ))" > "$folder.status"
}

# Block benches of tools/crossings.sh at the three corners. Its own exit status says whether a block
# missed a budget (1) or failed (2), and both are read from its results.
blocks() {
  local scale=$1 folder=$run/blocks_x$1 status=0 start
  record "$folder"
  start=$(date +%s)
  times > "$folder.times_before"
  WIRE_SCALE=$scale CROSSINGS_JOBS=3 BLOCKS="ring_vco ring_top injector ref_buffer divider kick" \
    tools/crossings.sh "$folder" tt ss ff > "$folder.log" 2>&1 || status=$?
  times > "$folder.times_after"
  echo "$status $(( $(date +%s) - start ))" > "$folder.status"
}

# QUEUE
# Longest first. Each entry is NAME BENCH SCALE, or blocks SCALE.
queue=(
  "rows_x2_loop loop 2" "rows_x1_loop loop 1" "rows_x2_pump pump 2" "rows_x1_pump pump 1"
  "rows_x2_model model 2" "rows_x1_model model 1" "rows_x2_ring ring 2" "rows_x1_ring ring 1"
  "blocks 2" "blocks 1" "rows_x2_buffer buffer 2" "rows_x1_buffer buffer 1"
)
running=0
for entry in "${queue[@]}"; do
  set -- $entry
  bench=${2:-}
  [ "$1" != blocks ] || bench=blocks
  case $only in *" $bench "*) ;; *) continue ;; esac
  if [ $running -ge "$jobs" ]; then
    wait -n || true
    running=$((running - 1))
  fi
  if [ "$1" = blocks ]; then
    blocks "$2" &
  else
    simulate "$1" "$2" "$3" &
  fi
  running=$((running + 1))
  echo "wire_load: started $entry at $(date -u +%H:%M)" >&2
done
wait || true

# TUNING PLOT WITH THE 2X CURVES
loop_tt=$(ls -d "$run"/rows_x1_loop/spec/loop/tt* 2> /dev/null | head -n 1)
WIRE_LOAD_RING=$run/rows_x2_ring/spec/ring tools/plots.sh "$run/rows_x1_ring/spec/ring" "${loop_tt:-none}" \
  "wire-load runs of $(sed -n 's/^date = //p' "$run/rows_x1_ring.run" | cut -c1-10)" ||
  echo "wire_load: the plots were not drawn" >&2

tools/wire_load_report.sh "$run"
