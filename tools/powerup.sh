#!/usr/bin/env bash
set -euo pipefail

[ $# -ge 1 ] || { echo "usage: tools/powerup.sh RUN_FOLDER [VCP ...]" >&2; exit 2; }
# POWERUP_CASES narrows the corners and temperatures, see below.
run=$1
shift
levels=${*:-0.20 0.325 0.45}
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
source tools/corner_env.sh
command -v ngspice > /dev/null || { echo "powerup: ngspice not found" >&2; exit 1; }
mkdir -p "$run"
run=$(cd "$run" && pwd)

# TIMING AND LIMITS
# The step case ramps the supply in 1 ns and raises bias_en 4 ns later. The slow case ramps the supply
# in 100 ns with bias_en following it, where a start-up that needs the full supply would stall.
tstop=400e-9
limit_ns=256             # 64 reference cycles of 4 ns
band=0.02                # settled within 2% of the final current
icp_r1_mv=110            # 8 units of 2.75 uA into R1 of 5 kOhm
icp_r1_tolerance=0.10

# ONE CONDITION
# Writes name = value lines for one corner, temperature, vcp and case into its folder.
condition() {
  local corner=$1 temp=$2 vcp=$3 kind=$4 name folder ramp bias_at bias_edge start
  name=${corner}_${temp}C_${vcp}V
  case $kind in
    step) ramp=1e-9 bias_at=5e-9 bias_edge=20e-12 start=5e-9 ;;
    slow) ramp=100e-9 bias_at=1e-12 bias_edge=100e-9 start=100e-9 name=${name}_slow ;;
  esac
  folder=$run/$name
  rm -rf "$folder"
  TEMP=$temp corner_env "$corner" "$folder" || return 1
  printf '.param vcp=%s\n.param ramp=%s\n.param bias_at=%s\n.param bias_edge=%s\n.param edge_at=%s\n' \
    "$vcp" "$ramp" "$bias_at" "$bias_edge" "$(awk -v r="$ramp" 'BEGIN { print r + 2e-9 }')" >> "$SIGNOFF_HEADER"
  sed -e "s|@ROOT@|$root|g" -e "s|@HEADER@|$SIGNOFF_HEADER|g" benches/powerup.sp > "$folder/deck.sp"

  local status=0
  (cd "$folder" && ngspice -b deck.sp > run.log 2>&1) || status=$?
  if [ $status -ne 0 ] || grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|Undefined parameter|Unable to open' "$folder/run.log"; then
    echo "powerup: ngspice failed at $name, see $folder/run.log" >&2
    return 1
  fi
  local reached
  reached=$(sed -n 's/^end_time_reached = //p' "$folder/run.log" | tail -n 1)
  if [ -z "$reached" ] || ! awk -v r="$reached" -v e="$tstop" 'BEGIN { exit !(r >= e * 0.9999) }'; then
    echo "powerup: run stopped at '${reached}' s before $tstop s at $name" >&2
    return 1
  fi
  [ -s "$folder/currents.txt" ] || { echo "powerup: no waveforms in $folder" >&2; return 1; }

  # Settling counts from bias_en in the step case and from the end of the ramp in the slow case.
  # The final current is the mean of the last 50 ns. A current still moving by more than 0.2% between
  # the last two 50 ns windows is called unsettled, because its final value is not known.
  awk -v name="$name" -v start="$start" -v stop="$tstop" -v band="$band" \
      -v res="$SIGNOFF_RES_SCALE" '
    NR == 1 { next }
    NF < 8 || $1 !~ /^[-+0-9.eE]+$/ { bad = 1; exit }
    {
      n++
      t[n] = $1; up[n] = $2; dn[n] = $3; adj[n] = $4; su[n] = $5; ref[n] = $8
    }
    function window_mean(values, from, to,   k, sum, span) {
      sum = 0; span = 0
      for (k = 2; k <= n; k++) {
        if (t[k - 1] < from || t[k] > to) continue
        sum += (values[k] + values[k - 1]) / 2 * (t[k] - t[k - 1])
        span += t[k] - t[k - 1]
      }
      return span > 0 ? sum / span : "nan"
    }
    # Trapezoidal integration leaves an undamped alternation of a few percent on the current through
    # the held output, so each current is judged by its mean over 0.25 ns bins.
    function settle(values, final,   k, b, bins, sum, span, last) {
      for (k = 2; k <= n; k++) {
        if (t[k - 1] < start) continue
        b = int((t[k - 1] + t[k] - 2 * start) / 2 / 0.25e-9)
        sum[b] += (values[k] + values[k - 1]) / 2 * (t[k] - t[k - 1])
        span[b] += t[k] - t[k - 1]
        if (b > bins) bins = b
      }
      last = -1
      for (b = 0; b <= bins; b++)
        if (span[b] > 0 && (sum[b] / span[b] - final > band * final || final - sum[b] / span[b] > band * final))
          last = b
      return last == bins ? -1 : (last + 1) * 0.25
    }
    END {
      if (bad || n < 100) { print "powerup: garbled waveform file for " name > "/dev/stderr"; exit 1 }
      up_final = window_mean(up, stop - 50e-9, stop)
      dn_final = window_mean(dn, stop - 50e-9, stop)
      up_before = window_mean(up, stop - 100e-9, stop - 50e-9)
      dn_before = window_mean(dn, stop - 100e-9, stop - 50e-9)
      ref_final = window_mean(ref, stop - 50e-9, stop)
      ref_before = window_mean(ref, stop - 100e-9, stop - 50e-9)
      if (up_final == "nan" || dn_final == "nan" || ref_final == "nan") { print "powerup: no final window for " name > "/dev/stderr"; exit 1 }
      printf "%s_up_final_ua = %.3f\n", name, up_final * 1e6
      printf "%s_dn_final_ua = %.3f\n", name, dn_final * 1e6
      printf "%s_mismatch_pct = %.2f\n", name, (up_final - dn_final) / ((up_final + dn_final) / 2) * 100
      printf "%s_up_drift_pct = %.3f\n", name, (up_final - up_before) / up_final * 100
      printf "%s_dn_drift_pct = %.3f\n", name, (dn_final - dn_before) / dn_final * 100
      printf "%s_up_settle_ns = %.1f\n", name, (up_final > 0) ? settle(up, up_final) : -1
      printf "%s_dn_settle_ns = %.1f\n", name, (dn_final > 0) ? settle(dn, dn_final) : -1
      printf "%s_ref_final_ua = %.3f\n", name, ref_final * 1e6
      printf "%s_ref_drift_pct = %.3f\n", name, (ref_final - ref_before) / ref_final * 100
      printf "%s_ref_settle_ns = %.1f\n", name, (ref_final > 0) ? settle(ref, ref_final) : -1
      printf "%s_icp_r1_up_mv = %.1f\n", name, up_final * 5e3 * res * 1e3
      printf "%s_icp_r1_dn_mv = %.1f\n", name, dn_final * 5e3 * res * 1e3
      printf "%s_nb_adj_final_v = %.4f\n", name, adj[n]
      printf "%s_start_final_v = %.4f\n", name, su[n]
    }' "$folder/currents.txt" > "$folder/figures.txt" || return 1
}

# SIX CONDITIONS AT EACH VCP, THEN THE SLOW RAMP, TWO RUNS AT A TIME
# POWERUP_CASES (pairs corner:temp, for example "ss:-20 ff:105") keeps only those conditions, and
# POWERUP_SLOW=0 leaves out the slow ramp.
wanted() {
  [ -z "${POWERUP_CASES:-}" ] && return 0
  case " $POWERUP_CASES " in *" $1:$2 "*) return 0 ;; esac
  return 1
}
for entry in ${POWERUP_CASES:-}; do
  [[ $entry =~ ^(tt|ss|ff):(-20|105)$ ]] || { echo "powerup: case '$entry' is not corner:temp of tt, ss, ff and -20, 105" >&2; exit 2; }
done
cases=()
for vcp in $levels; do
  for corner in tt ss ff; do
    for temp in -20 105; do wanted $corner $temp && cases+=("$corner $temp $vcp step"); done
  done
done
for corner in tt ss ff; do
  for temp in -20 105; do
    [ "${POWERUP_SLOW:-1}" != 0 ] || continue
    wanted $corner $temp || continue
    # The slow case is compared with the step case at 0.325 V.
    case " $levels " in *" 0.325 "*) ;; *) cases+=("$corner $temp 0.325 step") ;; esac
    cases+=("$corner $temp 0.325 slow")
  done
done

# POWERUP_JOBS runs more cases side by side (2 unless given).
jobs=${POWERUP_JOBS:-2}
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "powerup: POWERUP_JOBS '$jobs' is not a count" >&2; exit 2; }
jobs_failed=0
running=0
for entry in "${cases[@]}"; do
  if [ $running -ge $jobs ]; then
    wait -n || jobs_failed=1
    running=$((running - 1))
  fi
  condition $entry &
  running=$((running + 1))
done
while [ $running -gt 0 ]; do
  wait -n || jobs_failed=1
  running=$((running - 1))
done

# FIGURES AND JUDGEMENT
verdict=0
[ $jobs_failed -eq 0 ] || { echo "powerup: at least one run failed" >&2; verdict=1; }
for entry in "${cases[@]}"; do
  set -- $entry
  name=${1}_${2}C_${3}V
  [ "$4" = step ] || name=${name}_$4
  figures=$run/$name/figures.txt
  [ -s "$figures" ] || { echo "powerup: no figures for $name" >&2; verdict=1; continue; }
  cat "$figures"
done > "$run/figures.txt"
cat "$run/figures.txt"

awk -v limit="$limit_ns" -v target="$icp_r1_mv" -v tolerance="$icp_r1_tolerance" '
  function complain(text) { print "powerup: " text > "/dev/stderr"; failed = 1 }
  { value[$1] = $3 }
  /_settle_ns / && $3 < 0 { complain($1 " never settled"); next }
  /_settle_ns / && !/_slow_/ {
    if ($3 > worst) { worst = $3; worst_name = $1 }
    if ($3 > limit) complain($1 " = " $3 " ns, over " limit " ns")
  }
  /_drift_pct / && ($3 > 0.2 || $3 < -0.2) { complain($1 " = " $3 ", still moving at the end of the run") }
  /_final_ua / && $3 < 11 { complain($1 " = " $3 " uA at the end of the run, under half of trim 8") }
  /_icp_r1_(up|dn)_mv / && ($3 < target * (1 - tolerance) || $3 > target * (1 + tolerance)) {
    complain($1 " = " $3 " mV, outside +-10% of " target " mV")
  }
  END {
    for (key in value) {
      if (key !~ /_slow_(up|dn|ref)_final_ua$/) continue
      step = key
      sub(/_slow_/, "_", step)
      if (!(step in value)) { complain("no step run to compare with " key); continue }
      if (value[key] > value[step] * 1.01 || value[key] < value[step] * 0.99)
        complain(key " = " value[key] " uA against " value[step] " uA after a fast ramp")
    }
    if (worst_name == "") { complain("no settle figures"); exit 1 }
    printf "worst_settle_ns = %.2f\n", worst
    printf "worst_settle_cycles = %.1f\n", worst / 4
    printf "worst_settle_run = %s\n", worst_name
    exit failed
  }' "$run/figures.txt" || verdict=1

if [ $verdict -eq 0 ]; then echo "powerup = pass"; else echo "powerup = fail"; fi
exit $verdict
