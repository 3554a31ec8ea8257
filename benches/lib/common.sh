# Shared shell functions of the command benches. Sourced, never run.

fail() { echo "$bench_name: $*" >&2; exit 1; }

# Environment that signoff gives a command bench
require_signoff_env() {
  local name
  for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP; do
    [ -n "${!name:-}" ] || fail "$name is not set (run me through signoff)"
  done
  [ -f "$SIGNOFF_HEADER" ] || fail "no header $SIGNOFF_HEADER"
  [ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
  command -v ngspice > /dev/null || fail "ngspice not found"
  root=$PWD
  measure=$root/build/bin/ashvel_measure
  [ -x "$measure" ] || fail "measurement tool $measure is missing (run make build)"
  mkdir -p "$SIGNOFF_DIR"
}

# Run one deck; fail on any ngspice error or a run that stopped before its end time.
# Usage: run_deck DECK LOG END_TIME_SECONDS
run_deck() {
  local deck=$1 log=$2 end=$3 status=0
  ngspice -b "$deck" > "$log" 2>&1 || status=$?
  [ $status -eq 0 ] || fail "ngspice exit $status on $deck, see $log"
  if grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error|Unable to open|Undefined parameter|Too (few|many) parameters' "$log"; then
    grep -E 'Error|ERROR|Fatal|aborted|Timestep|Unable|Undefined|Too ' "$log" | head -5 >&2
    fail "ngspice error on $deck, see $log"
  fi
  local reached
  reached=$(sed -n 's/^end_time_reached = //p' "$log" | tail -n 1)
  [ -n "$reached" ] || fail "$deck printed no end time, see $log"
  awk -v r="$reached" -v e="$end" 'BEGIN { exit !(r >= e * 0.9999) }' || fail "$deck stopped at $reached s before $end s, see $log"
}

# Value of 'name = number' in a log, or failure
value_of() {
  local name=$1 log=$2 v
  v=$(sed -n "s/^$name *= *\([-+0-9.eE]*\).*/\1/p" "$log" | tail -n 1)
  [ -n "$v" ] || fail "no value '$name' in $log"
  echo "$v"
}
