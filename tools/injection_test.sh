#!/usr/bin/env bash
# Injection test on the whole transistor core, outside signoff: a working and a disabled injector.
# Usage: tools/injection_test.sh [CORNER]   (default tt, run folder build/injection_test/CORNER)
# FIGURES_ONLY=1 reads the figures again from the waveforms already in the run folder.
set -euo pipefail
cd "$(dirname "$0")/.."
bench_name=injection_test
corner=${1:-tt}
source tools/corner_env.sh
corner_env "$corner" "build/injection_test/$corner" ring_vco injector ref_buffer ref_delay pfd charge_pump cp_bias \
  loop_filter vctrl_preset tspc23 retimer out_buffer vctrl_monitor
source benches/lib/common.sh
source benches/lib/core_deck.sh
source benches/lib/loop_legs.sh
require_signoff_env
core=ashvel_core
half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

# TEST TIMING
lead_cycles=8
kick_cycles=36
after_cycles=4

if [ -z "${FIGURES_ONLY:-}" ]; then

# OPERATING POINT
# The search stops within 0.05% of 6 GHz, half the kick's offset, so two more secant steps bring the
# free-running frequency within 0.01% before the pump is held.
settle_bias 0.325
find_operating_point
v_a=$vctrl f_a=$free_running_ghz
v_b=$(awk -v v="$vctrl" 'BEGIN { printf "%.5f", v + 0.002 }')
f_b=$(core_frequency "$band" "$v_b")
for step in 1 2; do
  awk -v f="$f_a" -v t=$target_ghz 'BEGIN { exit !((f - t) ^ 2 < (0.0001 * t) ^ 2) }' && break
  v_next=$(awk -v va="$v_a" -v fa="$f_a" -v vb="$v_b" -v fb="$f_b" -v t=$target_ghz \
    'BEGIN { printf "%.5f", va + (t - fa) * (vb - va) / (fb - fa) }')
  v_b=$v_a f_b=$f_a
  v_a=$v_next
  f_a=$(core_frequency "$band" "$v_a")
  echo "refine: step $step, $v_a V gives $f_a GHz" >&2
done
vctrl=$v_a free_running_ghz=$f_a
settle_bias "$vctrl"
echo "band_code = $band"
echo "vctrl_start_v = $vctrl"
echo "free_running_ghz = $free_running_ghz"

# START IN LOCK
# The reference reaches the detector with the divider edge, and pump_en rises 1.5 ns before it.
probe_timing
ref_delay=$(awk -v d="$div_edge" -v p="$ref_path" 'BEGIN { printf "%.6e", d - p }')
kick_at=$(awk -v t="$ref_delay" -v n=$lead_cycles -v p=$reference_period 'BEGIN { printf "%.6e", t + n * p + p / 2 }')
release_at=$(awk -v t="$kick_at" -v n=$kick_cycles -v p=$reference_period 'BEGIN { printf "%.6e", t + n * p }')
tstop=$(awk -v t="$release_at" -v n=$after_cycles -v p=$reference_period 'BEGIN { printf "%.6e", t + n * p }')
echo "reference_path_ps = $(awk -v p="$ref_path" 'BEGIN { printf "%.2f", p * 1e12 }')"
echo "kick_at_ns = $(awk -v t="$kick_at" 'BEGIN { printf "%.3f", t * 1e9 }')"
echo "release_at_ns = $(awk -v t="$release_at" 'BEGIN { printf "%.3f", t * 1e9 }')"
printf 'kick_at = %s\nrelease_at = %s\n' "$kick_at" "$release_at" > "$SIGNOFF_DIR/test_timing.txt"

# One run of the test. Usage: run_test NAME INJ_EN
# pump_en falls and pump_kick rises together midway between reference edges, away from the detector.
run_test() {
  local name=$1 inj=$2 deck log started
  deck=$SIGNOFF_DIR/$name.sp
  log=$SIGNOFF_DIR/$name.log
  core_deck "$deck" "injection test $name" "$band" "$vctrl" "$tstop" $max_step "$ref_delay" "$pump_at" "$inj" "$core"
  sed -i -e "s|^v_pump_en pump_en_src 0 pwl(\(.*\))\$|v_pump_en pump_en_src 0 pwl(\1 $kick_at {vdd} {$kick_at+20p} 0)|" \
    -e "s|^v_pump_kick pump_kick_src 0 .*|v_pump_kick pump_kick_src 0 pwl(0 0 $kick_at 0 {$kick_at+20p} {vdd} $release_at {vdd} {$release_at+20p} 0)|" \
    "$deck"
  grep -q "^v_pump_kick pump_kick_src 0 pwl" "$deck" || fail "pump_kick source not replaced in $deck"
  grep -q "^v_pump_en pump_en_src 0 pwl(.* $kick_at " "$deck" || fail "pump_en source not replaced in $deck"
  cat >> "$deck" <<DECK
.save v(ref_in) v(inj_seen) v(xcore.ref_pfd) v(xcore.div_pfd) v(xcore.vctrl)
.control
set noaskquit
run
let reference = v(ref_in)
let inj_seen = v(inj_seen)
let ref_pfd = v(xcore.ref_pfd)
let div_pfd = v(xcore.div_pfd)
let vctrl = v(xcore.vctrl)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata $SIGNOFF_DIR/$name.txt reference inj_seen ref_pfd div_pfd vctrl
$(end_time_lines)
.endc
.end
DECK
  started=$SECONDS
  ( TIMEFORMAT='cpu %U %S'; { time run_core_deck "$deck" "$log" "$tstop" ; } 2> "$SIGNOFF_DIR/$name.cpu" ) || {
    grep -v '^cpu ' "$SIGNOFF_DIR/$name.cpu" >&2; fail "run $name failed"; }
  awk '$1 == "cpu" { printf "%.1f\n", $2 + $3 }' "$SIGNOFF_DIR/$name.cpu" > "$SIGNOFF_DIR/$name.cpu_s"
  echo "$((SECONDS - started))" > "$SIGNOFF_DIR/$name.wall_s"
}

# RUNS, TWO AT ONCE
run_test working 1 &
working_job=$!
run_test disabled 0 &
disabled_job=$!
wait $working_job || fail "working injector run failed"
wait $disabled_job || fail "disabled injector run failed"

else
  kick_at=$(value_of kick_at "$SIGNOFF_DIR/test_timing.txt")
  release_at=$(value_of release_at "$SIGNOFF_DIR/test_timing.txt")
fi

# CYCLE TABLE
# One row a reference cycle: inj_seen read at the rising edge of ref_in, the detector error (divider
# edge less reference edge at the pfd inputs) and vctrl averaged over the cycle that the edge ends.
# The ring's ripple on vctrl is about 0.5 mV, so a sample at the edge moves with the ring's phase.
# Cycle 0 is the first reference edge after the kick.
cycle_table() {
  awk -v half="$half" -v kick="$kick_at" -v release="$release_at" -v p=$reference_period '
    NR == 1 { next }
    NR > 2 {
      area += (pv + $6) / 2 * ($1 - pt)
      if (ref < half && $2 >= half) {
        t = pt + (half - ref) * ($1 - pt) / ($2 - ref); edge[++n] = t; seen[n] = $3 > half ? 1 : 0
        level[n] = n > 1 ? area / ($1 - start) : $6
        area = 0; start = $1
      }
      if (rp < half && $4 >= half) rpe[++nr] = pt + (half - rp) * ($1 - pt) / ($4 - rp)
      if (dp < half && $5 >= half) dpe[++nd] = pt + (half - dp) * ($1 - pt) / ($5 - dp)
    }
    { pt = $1; ref = $2; rp = $4; dp = $5; pv = $6 }
    END {
      first = 0
      for (i = 1; i <= n; i++) if (edge[i] > kick) { first = i; break }
      printf "cycle,ref_in_ns,inj_seen,error_ps,vctrl_v,phase\n"
      j = 1
      for (i = 1; i <= nr; i++) {
        best = 1e9
        for (k = 1; k <= nd; k++) { d = dpe[k] - rpe[i]; if (d * d < best * best) best = d }
        error[i] = best
      }
      for (i = 1; i <= n; i++) {
        # The pfd edge of the same reference edge follows it by the reference path
        e = "none"
        for (k = 1; k <= nr; k++) if (rpe[k] > edge[i] && rpe[k] < edge[i] + p / 2) { e = sprintf("%.3f", error[k] * 1e12); break }
        phase = edge[i] < kick ? "lead" : edge[i] < release ? "kick" : "after"
        printf "%d,%.4f,%d,%s,%.6f,%s\n", i - first, edge[i] * 1e9, seen[i], e, level[i], phase
      }
    }' "$1"
}

# FIGURES OF ONE RUN
# Changed is the first kick cycle whose inj_seen differs from its value at cycle 0, and drift the mean
# error step a cycle over the kick cycles up to that one (all 36 when it never changes). The steady
# drift is taken from cycle 8 to the last kick cycle, after the filter has settled (about 12 ns), and
# the offset is that drift as a fraction of the reference period.
figures() {
  local name=$1 table=$SIGNOFF_DIR/$1.cycles.csv
  cycle_table "$SIGNOFF_DIR/$name.txt" > "$table"
  awk -F, -v name="$name" -v p=$reference_period -v cycles=$kick_cycles '
    NR == 1 { next }
    $6 == "kick" && $1 >= 0 {
      if ($1 == 0) { seen0 = $3; e0 = $4 }
      if (changed == "" && $3 != seen0) changed = $1
      if (changed == "" || $1 <= changed) { last = $1; elast = $4 }
      held_end = $4
      if ($1 == 8) e8 = $4
      if ($1 == 0) v0 = $5
      end_cycle = $1; vend = $5
    }
    $6 == "lead" { elead = $4; vlead = $5 }
    $6 == "after" { after[++na] = $4 }
    END {
      printf "%s_inj_seen_at_kick = %d\n", name, seen0
      printf "%s_inj_seen_changed_cycle = %s\n", name, changed == "" ? "none" : changed
      drift = last > 0 ? (elast - e0) / last : 0
      printf "%s_drift_ps_per_cycle = %.3f\n", name, drift
      steady = (held_end - e8) / (end_cycle - 8)
      printf "%s_steady_drift_ps_per_cycle = %.3f\n", name, steady
      printf "%s_offset_pct = %.4f\n", name, steady * 1e-12 / p * 100
      printf "%s_vctrl_step_mv = %.3f\n", name, (vend - vlead) * 1e3
      printf "%s_error_before_kick_ps = %.3f\n", name, elead
      printf "%s_error_end_of_kick_ps = %.3f\n", name, held_end
      if (na >= 2) printf "%s_drift_after_release_ps_per_cycle = %.3f\n", name, (after[na] - after[1]) / (na - 1)
    }' "$table"
  echo "${name}_cpu_s = $(cat "$SIGNOFF_DIR/$name.cpu_s")"
  echo "${name}_wall_s = $(cat "$SIGNOFF_DIR/$name.wall_s")"
}

figures working
figures disabled
