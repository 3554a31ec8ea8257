# Two-run form of the loop bench: a settling run with the ring, divider and retimer as a phase model
# fitted at the corner, then short transistor runs started from its settled state. Sourced, never run.
# Needs: root, measure, band, vctrl and the search points from loop_legs.sh.

reference_cycles_bias=64
phase_step_ps=20

# FREQUENCY LAW
# Every in-situ search point of the chosen band, as a piecewise-linear law of the vctrl held while
# the ring was measured.
write_ring_law() {
  local points
  points=$(awk -F, -v b="$band" '$1 == b { f[$4 + 0] = $3 } END { for (v in f) printf "%.6f %.9e\n", v, f[v] * 1e9 }' \
    "$SIGNOFF_DIR/search.csv" | sort -n)
  [ "$(echo "$points" | wc -l)" -ge 3 ] || fail "fewer than 3 search points for band $band, so the ring law cannot be fitted"
  echo "$points" | awk 'BEGIN { printf ".func ring_law(v) {pwl(v" } { printf ", %s, %s", $1, $2 } END { print ")}" }' \
    > "$SIGNOFF_DIR/ring_law.sp"
  echo "$points" > "$SIGNOFF_DIR/ring_law.txt"
  # The same points over the ratio for the oscillator core (the model extends the end segments
  # linearly), and the guard oscillators of ring_divided_stand_in on the same law. A square model rises
  # at 1 - duty of its period and falls at the period's end, so a duty of 0.5 - d puts a guard edge d
  # periods after the divider's rising edge and a duty of 1 - d the same after its falling edge.
  echo "$points" | awk -v n=$ratio -v vdd="$SIGNOFF_VDD" -v p=$reference_period '
    { c = c sprintf(" %.6f", $1); f = f sprintf(" %.9e", $2 / n) }
    END {
      law = "cntl_array=[" c "] freq_array=[" f "] out_low=0 out_high=" vdd " rise_time=20e-12 fall_time=20e-12"
      print ".model ring_divided_law square(" law " duty_cycle=0.5)"
      count = split("5 10 20 30 40 60 80 120 160", after, " ")
      for (i = 1; i <= count; i++) {
        print ".model ring_guard_rise" i " square(" law " duty_cycle=" sprintf("%.6f", 0.5 - after[i] * 1e-12 / p) ")"
        print ".model ring_guard_fall" i " square(" law " duty_cycle=" sprintf("%.6f", 1 - after[i] * 1e-12 / p) ")"
      }
    }' >> "$SIGNOFF_DIR/ring_law.sp"
}

# Law's frequency in Hz at a vctrl
law_at() {
  awk -v x="$1" 'NR == 1 || x >= v { v0 = v; f0 = f } { v = $1; f = $2; if (NR > 1 && x <= v && !done) {
      printf "%.9e\n", f0 + (f - f0) * (x - v0) / (v - v0); done = 1 } } END { if (!done) printf "%.9e\n", f }' \
    "$SIGNOFF_DIR/ring_law.txt"
}

# BIAS FROM ZERO
# The pump and its bias power up from zero with the pump off for the 64 reference cycles that the
# sequencer gives them, and their node voltages at the end start the settling runs. Sets powered_bias_ic.
# Needs the node list of settle_bias (bias_op.log).
powerup_bias() {
  local vctrl=$1 deck=$SIGNOFF_DIR/bias_powerup.sp log=$SIGNOFF_DIR/bias_powerup.log tstop nodes
  tstop=$(awk -v n=$reference_cycles_bias -v p=$reference_period 'BEGIN { printf "%.6e", n * p }')
  nodes=$(awk '/^(xcp_bias|xcharge_pump|xvctrl_preset)\.[a-z0-9_]+ = / || /^(pbias|nbias|refbias|flagbias) = / { print $1 }' "$SIGNOFF_DIR/bias_op.log")
  [ -n "$nodes" ] || fail "no node list in $SIGNOFF_DIR/bias_op.log"
  {
    sed -n '1,/^vvc1 /p' "$SIGNOFF_DIR/bias_op.sp" | sed -e "1s/.*/pump and bias power-up/" -e "s/^vvcp vcp 0 .*/vvcp vcp 0 $vctrl/" \
      -e "s/^vvc1 vc1 0 .*/vvc1 vc1 0 $vctrl/"
    echo ".options method=trap klu rshunt=1e10"
    echo ".tran 1p $tstop 0 10p uic"
    echo ".control"
    echo "set noaskquit"
    echo "run"
    echo "$nodes" | while read -r node; do
      echo "let last = v($node)[length(time)-1]"
      echo "echo \"ic $node = \$&last\""
    done
    end_time_lines
    echo ".endc"
    echo ".end"
  } > "$deck"
  run_core_deck "$deck" "$log" "$tstop"
  powered_bias_ic=$(awk '/^ic / { printf ".ic v(xcore.%s)=%s\n", $2, $4 }' "$log")
  [ "$(echo "$powered_bias_ic" | wc -l)" -eq "$(echo "$nodes" | wc -l)" ] || fail "power-up run $log gave too few node voltages"
}

# STAND-IN CORES
# A copy of ashvel_core named NAME whose ring, divider and retimer are one stand-in instance, every
# other block as transistors. Usage: stand_in_core NAME "SUBCIRCUIT [PARAMETERS]"
stand_in_core() {
  local name=$1 instance=$2 file=$SIGNOFF_DIR/$1.sp
  sed -e "s/^\.subckt ashvel_core /.subckt $name /" -e "s/^\.ends ashvel_core/.ends $name/" \
    -e "s/^xring_vco \(.*\) vdd vss ring_vco\$/xring_vco \1 div_pfd div_clk vdd vss $instance/" \
    -e "/^xdivider /d" -e "/^xretimer /d" "$(core_without_monitor)" > "$file"
  grep -q "${instance%% *}" "$file" || fail "the ring instance of ashvel_core was not replaced in $file"
  ! grep -Eq '^x(divider|retimer) ' "$file" || fail "the divider or retimer is still in $file"
  echo ".include $root/benches/stand_ins.sp" >> "$file"
  echo ".include $SIGNOFF_DIR/ring_law.sp" >> "$file"
}

# The phase model of the injection runs and the pull-in. Usage: phase_core NAME CORRECTION DIVIDER_PHASE
phase_core() {
  stand_in_core "$1" "ring_phase_stand_in correction=$2 divider_phase=$3 center=${phase_center:-6e9}"
}

# The fallback runs' oscillator at the reference rate (ring_divided_stand_in), whose decks take the step
# guard. Usage: oscillator_core NAME
oscillator_core() {
  stand_in_core "$1" ring_divided_stand_in
}

# Step limit of a core's decks: the guard for the oscillator core, pull_step for the pull-in's core,
# the transistor decks' limit otherwise
step_of() {
  case $1 in
    osc_*) echo guard ;;
    pull_*) echo "${pull_step:-$max_step}" ;;
    *) echo "$max_step" ;;
  esac
}

# TIMING
# The phase model runs at the transistor decks' step limit too. At 5 ps and 20 ps its runs stopped with
# a time step too small near the detector's reset or at power-up (tt, 2026-12-20).
# Divider edge with the loop open and the reference path delay. Usage: timing CORE TAG REF_AT
# Sets div_edge (first divider edge 1.2 ns or more after REF_AT) and ref_path.
timing() {
  local core=$1 tag=$2 ref_at=$3 deck log half tstop
  deck=$SIGNOFF_DIR/timing_$tag.sp
  log=$SIGNOFF_DIR/timing_$tag.log
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
  tstop=$(awk -v t="$ref_at" 'BEGIN { printf "%.6e", t + 8.7e-9 }')
  set_start "$core"
  core_deck "$deck" "loop timing $tag" "$band" "$vctrl" "$tstop" "$(step_of "$core")" "$ref_at" off 0 "$core"
  cat >> "$deck" <<DECK
.save v(xcore.div_pfd) v(xcore.ref_pfd)
.control
set noaskquit
run
meas tran ref_at when v(xcore.ref_pfd)=$half rise=1 td=$ref_at
let ref_path = ref_at - $ref_at
echo "ref_path_s = \$&ref_path"
let div_pfd = v(xcore.div_pfd)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata $SIGNOFF_DIR/timing_$tag.txt div_pfd
$(end_time_lines)
.endc
.end
DECK
  run_core_deck "$deck" "$log" "$tstop"
  ref_path=$(value_of ref_path_s "$log")
  div_edge=$(awk -v half="$half" -v after="$ref_at" 'NR > 1 && prev != "" && prev < half && $2 >= half {
      t = pt + (half - prev) * ($1 - pt) / ($2 - prev); if (t > after + 1.2e-9) { printf "%.6e", t; exit } }
      NR > 1 { prev = $2; pt = $1 }' "$SIGNOFF_DIR/timing_$tag.txt")
  [ -n "$div_edge" ] || fail "no divider edge after the reference in $log"
}

# Start of the ring: a kick for the transistor ring, a phase for the phase model, and nothing for the
# oscillator, whose phase starts at zero
set_start() {
  case $1 in
    ashvel_core) extra_ic="" ring_kick=yes ;;
    osc_*) extra_ic="" ring_kick=no ;;
    *) extra_ic="v(xcore.xring_vco.phase)=0" ring_kick=no ;;
  esac
}

# ONE RUN
# Usage: loop_run NAME CORE INJ_EN CYCLES ERROR_PS BIAS_IC VCTRL
# The reference reaches the detector ERROR_PS ahead of the divider edge that timing found; the pump
# is enabled 1.5 ns before that edge unless pump_mode is off. Needs div_edge and ref_path from timing
# on the same core. BIAS_IC holds the .ic lines of the pump and its bias.
loop_run() {
  local name=$1 core=$2 inj=$3 cycles=$4 error_ps=$5 bias=$6 start_vctrl=$7 deck log tstop ref_at pump_at
  deck=$SIGNOFF_DIR/$name.sp
  log=$SIGNOFF_DIR/$name.log
  ref_at=$(awk -v d="$div_edge" -v p="$ref_path" -v e="$error_ps" 'BEGIN { printf "%.6e", d - e * 1e-12 - p }')
  pump_at=$(awk -v d="$div_edge" 'BEGIN { printf "%.6e", d - 1.5e-9 }')
  [ "${pump_mode:-on}" = on ] || pump_at=off
  tstop=$(awk -v t="$ref_at" -v n="$cycles" -v p=$reference_period 'BEGIN { printf "%.6e", t + n * p + 0.5e-9 }')
  set_start "$core"
  local saved_bias_ic=$bias_ic
  bias_ic=$bias
  core_deck "$deck" "loop $name" "$band" "$start_vctrl" "$tstop" "$(step_of "$core")" "$ref_at" "$pump_at" "$inj" "$core"
  bias_ic=$saved_bias_ic
  local window_start window_stop
  window_stop=$(awk -v t="$tstop" 'BEGIN { printf "%.6e", t - 0.5e-9 }')
  window_start=$(awk -v t="$window_stop" -v p=$reference_period 'BEGIN { printf "%.6e", t - 16 * p }')
  local output_lines="" output_save=""
  if [ "$core" = ashvel_core ]; then
    output_save="v(clk_out) i(vdd)"
    output_lines="let output = v(clk_out)
meas tran supply_current avg i(vdd) from=$window_start to=$window_stop
let power_mw = -supply_current*$SIGNOFF_VDD*1e3
echo \"power_mw = \$&power_mw\""
  else
    output_lines="let output = v(ref_in)"
  fi
  # PULL-IN MONITOR
  # With pull_in_monitor set, a bench-only node follows the mean of |up - dn| over about 8 reference
  # cycles in units of the reference period, and the run stops once it falls under that level, after at
  # least 32 cycles. It starts at 1 V, so it cannot stop a run that has not been near lock for a while.
  local monitor_lines="" stop_line="" expected=$tstop vctrl_end_lines
  vctrl_end_lines="meas tran vctrl_end avg v(xcore.vctrl) from=$(awk -v t="$window_stop" -v p=$reference_period 'BEGIN { printf "%.6e", t - p }') to=$window_stop
echo \"vctrl_end_v = \$&vctrl_end\""
  if [ -n "${pull_in_monitor:-}" ]; then
    monitor_lines="bmonitor 0 monitor i = {1/32k} * abs(v(xcore.up) - v(xcore.dn)) / {vdd}
rmonitor monitor 0 32k
cmonitor monitor 0 1p
.ic v(monitor)=1"
    output_save="$output_save v(monitor)"
    stop_line="stop when v(monitor) < $pull_in_monitor"
    expected=$(awk -v t="$ref_at" -v p=$reference_period 'BEGIN { printf "%.6e", t + 32 * p }')
    vctrl_end_lines=""
  fi
  cat >> "$deck" <<DECK
$monitor_lines
.save v(ref_in) v(xcore.ref_pfd) v(xcore.div_pfd) v(xcore.vctrl) v(xcore.vc1) $output_save
.control
set noaskquit
$stop_line
run
$output_lines
$vctrl_end_lines
let ref_pfd = v(xcore.ref_pfd)
let div_pfd = v(xcore.div_pfd)
let vctrl = v(xcore.vctrl)
let reference = v(ref_in)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata $SIGNOFF_DIR/$name.txt reference ref_pfd div_pfd output vctrl
$(end_time_lines)
.endc
.end
DECK
  # Detector edges count from the pump's enable, or with the pump held from the reference's first edge.
  # From a zero start the reference path can put a pulse on ref_pfd within the first 50 ps, which the
  # detector's held reset hides from the loop but not from a measurement.
  echo "detector_from_s = $([ "$pump_at" = off ] && echo "$ref_at" || echo "$pump_at")" > "$SIGNOFF_DIR/$name.window"
  ( TIMEFORMAT='cpu %U %S'; { time run_core_deck "$deck" "$log" "$expected" ; } 2> "$SIGNOFF_DIR/$name.cpu" ) || {
    grep -v '^cpu ' "$SIGNOFF_DIR/$name.cpu" >&2; fail "run $name failed"; }
  grep -v '^cpu ' "$SIGNOFF_DIR/$name.cpu" >&2 || true
  awk '$1 == "cpu" { printf "%.1f\n", $2 + $3 }' "$SIGNOFF_DIR/$name.cpu" > "$SIGNOFF_DIR/$name.cpu_s"
}
