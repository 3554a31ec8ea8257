# Operating-point search and the two transistor legs of the loop bench. Sourced, never run.
# Needs: root, measure, core (subcircuit name), SIGNOFF_* from common.sh.

target_ghz=6.0
ratio=24
reference_period=4e-9
# Fifty steps a cycle at 6 GHz. At 5 ps (tt) and 3.3 ps (ff) the divider's edges stop the run with a
# time step too small, so ff takes 2.5 ps.
case ${SIGNOFF_CORNER:-tt} in
  ff) max_step=2.5p ;;
  *) max_step=3.3p ;;
esac

# Settled pump and bias. Usage: settle_bias VCTRL [TAG]. The sequencer gives the bias 64 reference cycles before the pump runs, while
# the core decks power up from zero; without this the pump's replica loop is still settling when the
# pump is enabled, and the loop starts with a 380 ps excursion. The operating point of the pump and
# its bias alone, with vctrl at its start value and the pump off, becomes their initial condition.
settle_bias() {
  local vctrl=$1 deck=$SIGNOFF_DIR/bias_op${2:+_$2}.sp log=$SIGNOFF_DIR/bias_op${2:+_$2}.log status=0
  cat > "$deck" <<DECK
pump and bias operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
rbias_en high bias_en 10k
rpump_en 0 pump_en 10k
rpump_kick 0 pump_kick 10k
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 high trim3 10k
rup 0 up 10k
rupb high upb 10k
rdn 0 dn 10k
rdnb high dnb 10k
xcp_bias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
rpreset0 0 preset0 10k
rpreset1 0 preset1 10k
xvctrl_preset preset0 preset1 vcp vc1 vdd 0 vctrl_preset
xcharge_pump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp vc1 vdd 0 charge_pump
vvcp vcp 0 $vctrl
vvc1 vc1 0 $vctrl
.options rshunt=1e10
.control
op
print all
.endc
.end
DECK
  ngspice -b "$deck" > "$log" 2>&1 || status=$?
  [ $status -eq 0 ] || fail "ngspice exit $status on $deck, see $log"
  if grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small' "$log"; then
    fail "pump and bias operating point failed, see $log"
  fi
  bias_ic=$(awk '/^(xcp_bias|xcharge_pump|xvctrl_preset)\.[a-z0-9_]+ = / || /^(pbias|nbias|refbias|flagbias) = / { printf ".ic v(xcore.%s)=%s\n", $1, $3 }' "$log")
  [ -n "$bias_ic" ] || fail "no node voltages in $log"
}

# Free-running frequency in situ: whole core, pump off, injector off, vctrl held by the filter. Ten
# periods are taken after 4 ns. After the filter's release at 2.5 ns vctrl still moves by up to 0.2 mV
# (ff, -20 C), so the mean vctrl of the same ten periods is recorded with the frequency for the ring law.
core_frequency() {
  local band=$1 vctrl=$2 name deck log half
  name=search_b${band}_v${vctrl}
  deck=$SIGNOFF_DIR/$name.sp
  log=$SIGNOFF_DIR/$name.log
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
  core_deck "$deck" "ring search band $band vctrl $vctrl" "$band" "$vctrl" 6.5n $max_step off off 0 "$core"
  cat >> "$deck" <<DECK
.save v(xcore.n1) v(xcore.vctrl)
.control
set noaskquit
run
meas tran t_first when v(xcore.n1)=$half rise=1 td=4n
meas tran t_last when v(xcore.n1)=$half rise=11 td=4n
let frequency = 10/(t_last-t_first)/1e9
echo "frequency_ghz = \$&frequency"
meas tran vctrl_held avg v(xcore.vctrl) from=\$&t_first to=\$&t_last
echo "vctrl_held_v = \$&vctrl_held"
$(end_time_lines)
.endc
.end
DECK
  run_core_deck "$deck" "$log" 6.5e-9
  echo "$band,$vctrl,$(value_of frequency_ghz "$log"),$(value_of vctrl_held_v "$log")" >> "$SIGNOFF_DIR/search.csv"
  value_of frequency_ghz "$log"
}

# Band whose mid-window frequency is nearest the target, then vctrl by secant steps
find_operating_point() {
  local low=0 high=31 middle f f_low f_high v v_next f_v f_a v_a step
  while [ $((high - low)) -gt 1 ]; do
    middle=$(( (low + high) / 2 ))
    f=$(core_frequency $middle 0.325)
    echo "search: band $middle at 0.325 V gives $f GHz" >&2
    if awk -v f="$f" -v t=$target_ghz 'BEGIN { exit !(f > t) }'; then low=$middle; else high=$middle; fi
  done
  f_low=$(core_frequency $low 0.325)
  f_high=$(core_frequency $high 0.325)
  if awk -v a="$f_low" -v b="$f_high" -v t=$target_ghz 'BEGIN { exit !((a - t) < (t - b)) }'; then
    band=$low
  else
    band=$high
  fi

  v_a=0.20
  f_a=$(core_frequency $band 0.20)
  v=0.45
  f_v=$(core_frequency $band 0.45)
  echo "search: band $band spans $f_a to $f_v GHz over 0.20 to 0.45 V" >&2
  awk -v a="$f_a" -v b="$f_v" -v t=$target_ghz 'BEGIN { exit !((a - t) * (b - t) <= 0) }' \
    || fail "no band reaches $target_ghz GHz inside the vctrl window (band $band: $f_a to $f_v GHz)"

  for step in 1 2 3 4 5 6; do
    v_next=$(awk -v va="$v_a" -v fa="$f_a" -v vb="$v" -v fb="$f_v" -v t=$target_ghz \
      'BEGIN { x = va + (t - fa) * (vb - va) / (fb - fa); if (x < 0.2) x = 0.2; if (x > 0.45) x = 0.45; printf "%.5f", x }')
    v_a=$v f_a=$f_v
    v=$v_next
    f_v=$(core_frequency $band "$v")
    echo "search: step $step, $v V gives $f_v GHz" >&2
    awk -v f="$f_v" -v t=$target_ghz 'BEGIN { exit !((f - t) ^ 2 < (0.0005 * t) ^ 2) }' && break
  done
  vctrl=$v
  free_running_ghz=$f_v
}

# Divider edges and reference path delay with the loop open, and from them the start of the legs. The reference edge comes after 3 ns,
# because the biases of the reference path are still settling from power-up before that.
probe_timing() {
  local deck=$SIGNOFF_DIR/probe.sp log=$SIGNOFF_DIR/probe.log half
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
  core_deck "$deck" "loop timing probe" "$band" "$vctrl" 12n $max_step 3.3n off 0 "$core"
  cat >> "$deck" <<DECK
.save v(xcore.div_pfd) v(xcore.ref_pfd)
.control
set noaskquit
run
meas tran ref_at when v(xcore.ref_pfd)=$half rise=1 td=3n
let ref_path = ref_at - 3.3n
echo "ref_path_s = \$&ref_path"
let div_pfd = v(xcore.div_pfd)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata $SIGNOFF_DIR/probe.txt div_pfd
$(end_time_lines)
.endc
.end
DECK
  run_core_deck "$deck" "$log" 12e-9
  ref_path=$(value_of ref_path_s "$log")
  div_edge=$(awk -v half="$half" 'NR > 1 && prev != "" && prev < half && $2 >= half {
      t = pt + (half - prev) * ($1 - pt) / ($2 - prev); if (t > 4.5e-9) { printf "%.6e", t; exit } }
      NR > 1 { prev = $2; pt = $1 }' "$SIGNOFF_DIR/probe.txt")
  [ -n "$div_edge" ] || fail "no divider edge after 4.5 ns in the timing probe, see $log"

  # The reference reaches the detector 20 ps ahead of the divider edge, and the pump is enabled
  # 1.5 ns earlier, so the detector sees no lone divider edge before its first reference edge.
  ref_delay=$(awk -v d="$div_edge" -v p="$ref_path" 'BEGIN { printf "%.6e", d - 20e-12 - p }')
  pump_at=$(awk -v d="$div_edge" 'BEGIN { printf "%.6e", d - 1.5e-9 }')
}

# One transistor leg. Usage: run_leg NAME INJ_EN CYCLES
run_leg() {
  local name=$1 inj=$2 cycles=$3 deck log tstop window_start
  deck=$SIGNOFF_DIR/$name.sp
  log=$SIGNOFF_DIR/$name.log
  tstop=$(awk -v t="$ref_delay" -v n="$cycles" -v p=$reference_period 'BEGIN { printf "%.6e", t + n * p + 0.5e-9 }')
  window_start=$(awk -v t="$tstop" -v p=$reference_period 'BEGIN { printf "%.6e", t - 0.5e-9 - 16 * p }')
  core_deck "$deck" "loop $name leg" "$band" "$vctrl" "$tstop" $max_step "$ref_delay" "$pump_at" "$inj" "$core"
  cat >> "$deck" <<DECK
.save v(ref_in) v(clk_out) v(xcore.ref_pfd) v(xcore.div_pfd) v(xcore.vctrl) i(vdd)
.control
set noaskquit
run
meas tran supply_current avg i(vdd) from=$window_start to=$(awk -v t="$tstop" 'BEGIN { printf "%.6e", t - 0.5e-9 }')
let power_mw = -supply_current*$SIGNOFF_VDD*1e3
echo "power_mw = \$&power_mw"
let ref_pfd = v(xcore.ref_pfd)
let div_pfd = v(xcore.div_pfd)
let vctrl = v(xcore.vctrl)
let reference = v(ref_in)
let output = v(clk_out)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata $SIGNOFF_DIR/$name.txt reference ref_pfd div_pfd output vctrl
$(end_time_lines)
.endc
.end
DECK
  local started=$SECONDS
  ( TIMEFORMAT='cpu %U %S'; { time run_core_deck "$deck" "$log" "$tstop" ; } 2> "$SIGNOFF_DIR/$name.cpu" ) || {
    grep -v '^cpu ' "$SIGNOFF_DIR/$name.cpu" >&2; fail "leg $name failed"; }
  grep -v '^cpu ' "$SIGNOFF_DIR/$name.cpu" >&2 || true
  awk '$1 == "cpu" { printf "%.1f\n", $2 + $3 }' "$SIGNOFF_DIR/$name.cpu" > "$SIGNOFF_DIR/$name.cpu_s"
  echo "leg $name: $((SECONDS - started)) s wall" >&2
}
