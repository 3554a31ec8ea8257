# Deck writer for the whole transistor core. Sourced by the loop bench, never run.

# The kit's smallest inverter, as the reference driver
kit_inverter() {
  cat <<'DECK'
.subckt kit_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3
Np y a vdd vdd pmos_rvt l=20n nfin=3
.ends kit_inv
DECK
}

# Static control input through 10 kOhm. Usage: static_input NAME LEVEL(0|1)
static_input() {
  echo "v_$1 $1_src 0 {$2*vdd}"
  echo "r_$1 $1_src $1 10k"
}

# The same, starting at its level, for the core decks. They start with uic, and an input at 1 that
# started at zero charged its gates through the 10 kOhm for nanoseconds: the band bits' switches slowed
# the ring by 0.25% between 3 and 15 ns (ff, -20 C, band 16, 2026-12-22), which the transistor runs had
# waited out by starting after 15 ns. Usage: core_input NAME LEVEL(0|1)
core_input() {
  static_input "$1" "$2"
  echo ".ic v($1)={$2*vdd}"
}

# ashvel_core less vctrl_monitor, written once into $SIGNOFF_DIR. Core decks start with uic, and the
# internal gate nodes of the monitor's input pair, which .ic cannot reach in an OSDI device, then start
# at zero and draw about 10 fC from vc1 over the first tens of ns after the filter hold. The loop read
# it as a drift (fallback not settled at tt, 2026-12-23). In service the monitor has been powered for
# the whole cold start, and its load on vc1 is measured on its own bench. Prints the file's path.
core_without_monitor() {
  local file=$SIGNOFF_DIR/ashvel_core_loop.sp
  grep -q '^xvctrl_monitor ' "$root/spice/ashvel_core.sp" || fail "spice/ashvel_core.sp has no vctrl_monitor instance to leave out"
  if [ ! -f "$file" ]; then
    # Decks are written in parallel, so the copy is moved into place whole
    sed -e '/^xvctrl_monitor /d' "$root/spice/ashvel_core.sp" > "$file.$$"
    mv -f "$file.$$" "$file"
  fi
  echo "$file"
}

# Usage: core_deck FILE TITLE BAND VCTRL TSTOP MAX_STEP REF_MODE PUMP_EN_AT INJ_EN CORE
#   REF_MODE: off, or the delay of the first reference edge at the source in seconds
#   PUMP_EN_AT: off, or the time at which pump_en rises
#   CORE: the subcircuit to instantiate (ashvel_core, or a bench copy)
# The caller appends its own .control block.
core_deck() {
  local file=$1 title=$2 band=$3 vctrl=$4 tstop=$5 step=$6 ref=$7 pump_at=$8 inj=$9 core=${10}
  local bit node mcode=8 trim=8
  {
    echo "$title"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/spice/divider.sp"
    echo ".include $(core_without_monitor)"
    [ "$core" = ashvel_core ] || echo ".include $SIGNOFF_DIR/$core.sp"
    kit_inverter
    echo "vdd vdd 0 {vdd}"

    echo "* REFERENCE DRIVER"
    if [ "$ref" = off ]; then
      echo "vref ref_src 0 0"
    else
      echo "vref ref_src 0 pulse(0 {vdd} $ref 20p 20p 1.98n 4n)"
    fi
    echo "xdrv1 ref_src ref_mid vdd 0 kit_inv"
    echo "xdrv2 ref_mid ref_in vdd 0 kit_inv"
    echo "cw_ref_mid ref_mid 0 {1f*cap_scale}"
    echo "cw_ref_in ref_in 0 {1f*cap_scale}"

    echo "* CONTROLS"
    for bit in 0 1 2 3 4; do core_input band$bit $(( (band >> bit) & 1 )); done
    for bit in 0 1 2 3; do core_input mc$bit $(( (mcode >> bit) & 1 )); done
    for bit in 0 1 2 3; do core_input trim$bit $(( (trim >> bit) & 1 )); done
    core_input inj_en "$inj"
    core_input bias_en 1
    core_input pump_kick 0
    core_input preset0 0
    core_input preset1 0
    echo "* The window monitor is not sampled in these runs."
    core_input mon_clk 0
    if [ "$pump_at" = off ]; then
      core_input pump_en 0
    else
      echo "v_pump_en pump_en_src 0 pwl(0 0 $pump_at 0 {$pump_at+20p} {vdd})"
      echo "r_pump_en pump_en_src pump_en 10k"
    fi

    echo "* CORE AND LOAD"
    echo "xcore ref_in clk_out band0 band1 band2 band3 band4 mc0 mc1 mc2 mc3 trim0 trim1 trim2 trim3"
    echo "+ pump_en inj_en bias_en pump_kick preset0 preset1 div_clk inj_seen phase_lock mon_clk vc_low vc_high vdd 0 $core"
    echo "cload clk_out 0 20f"
    echo "cdiv_clk div_clk 0 2f"
    echo "cphase_lock phase_lock 0 1f"
    echo "cvc_low vc_low 0 {1f*cap_scale}"
    echo "cvc_high vc_high 0 {1f*cap_scale}"

    echo "* START"
    echo "* Power-up from zero with the filter preset and the ring kicked. The operating point of the whole"
    echo "* core does not converge with its dynamic latches, so the run starts with uic."
    echo "* The supply is in the initial conditions too, because without it uic starts every capacitor to"
    echo "* vdd as if the supply were off, and the pump's leg gates then start 0.7 V high."
    echo ".ic v(vdd)={vdd} v(xcore.vc1)=$vctrl v(xcore.vcp)=$vctrl v(xcore.vctrl)=$vctrl"
    # The phase model holds n1 itself, so only a transistor ring is kicked
    [ "${ring_kick:-yes}" = no ] || echo ".ic v(xcore.n1)=0 v(xcore.n2)={vdd}"
    echo ".ic v(ref_mid)={vdd} v(ref_in)=0"
    echo "* The kick capacitor's plate starts at vdd with pump_kick low, because a plate rising from zero"
    echo "* would put the whole kick charge into vc1 at power-up."
    echo ".ic v(xcore.xcharge_pump.kick_plate)={vdd} v(xcore.xcharge_pump.kick_drive)=0 v(xcore.xcharge_pump.kick_b)={vdd}"
    [ -z "${extra_ic:-}" ] || echo ".ic $extra_ic"
    [ -z "${bias_ic:-}" ] || echo "$bias_ic"
    if [ "$core" = ashvel_core ]; then
      echo "* FILTER HELD THROUGH THE START"
      echo "* The ring's start couples about 2 fC into vctrl (ff: 1.1 mV at 1 ns, 0.14 mV still at 14 ns), which"
      echo "* the loop would take as a start error of several ps and integrate into C1, so the filter nodes are"
      echo "* held at the start vctrl until 2.5 ns, before the pump is enabled and the first reference edge."
      echo "vfilter_hold filter_hold 0 $vctrl"
      echo "vfilter_release filter_release 0 pwl(0 1 2.5n 1 2.52n 0)"
      for node in vctrl vcp vc1; do echo "sfilter_$node xcore.$node filter_hold filter_release 0 filter_switch"; done
      echo ".model filter_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)"
    fi
    if [ "$step" = guard ]; then
      guard_source "$ref" "$tstop" "$([ "$pump_at" = off ] && law_at "$vctrl" || echo none)"
      echo "* The default chgtol lets the step reach 8 ps inside the detector reset, where the pump bench's"
      echo "* runs stopped with a time step too small; 3e-16 holds it near 1 ps there, as in that bench."
      echo ".options method=trap klu rshunt=1e10 chgtol=3e-16"
      echo ".tran 1p $tstop 0 1n uic"
    else
      echo ".options method=trap klu rshunt=1e10"
      echo ".tran $step $tstop 0 $step uic"
    fi
  } > "$file"
}

# STEP GUARD
# Decks whose ring is the oscillator at the reference rate (ring_divided_stand_in) take large steps
# between edges. The oscillator's edges are temporary breakpoints, after which the step is not cut as it
# is after a source corner, so a source of corners cuts it around each reference edge: every 40 ps from
# 60 ps before the source's rising edge to 300 ps after it, which holds the reference path (121 ps at tt)
# and the detector's reset, and the same around the falling edge. Corners every 40 ps through the first
# 1.2 ns hold the power-up of the latches and the reference path, where a run at ss stopped with a time
# step too small at 0.38 ns.
# With the pump off, vctrl stands still and the oscillator's edges come at whole half periods of the law
# over 24 from zero; a timing run at ff stopped with a time step too small at its first falling edge, so
# corners from 80 ps before to 120 ps after each of them are added.
# Usage: guard_source REF_MODE TSTOP RING_HZ|none
guard_source() {
  local ref=$1 tstop=$2 ring=${3:-none}
  echo "* STEP GUARD"
  if [ "$ref" = off ]; then
    echo "vguard guard 0 0"
  else
    awk -v t="$ref" -v stop="$tstop" -v ring="$ring" 'BEGIN {
      printf "vguard guard 0 pwl(0 0"
      for (at = 40e-12; at < 1.2e-9; at += 40e-12) times[++n] = at
      for (k = 0; t + k * 4e-9 < stop; k++)
        for (edge = 0; edge <= 2000; edge += 2000)
          for (offset = -60; offset <= 300; offset += 40) times[++n] = t + k * 4e-9 + (edge + offset) * 1e-12
      if (ring != "none")
        for (k = 1; k * 12 / ring < stop; k++)
          for (offset = -80; offset <= 120; offset += 40) times[++n] = k * 12 / ring + offset * 1e-12
      for (i = 2; i <= n; i++) {
        x = times[i]
        for (j = i - 1; j >= 1 && times[j] > x; j--) times[j + 1] = times[j]
        times[j + 1] = x
      }
      for (i = 1; i <= n; i++) {
        if (times[i] - last < 5e-12 || times[i] >= stop) continue
        if (++corners % 6 == 0) printf "\n+"
        printf " %.6e %d", times[i], corners % 2
        last = times[i]
      }
      print ")" }'
  fi
  echo "rguard guard 0 1k"
}

# Control lines that print the end time reached
end_time_lines() {
  echo "let end_time = time[length(time)-1]"
  echo "echo \"end_time_reached = \$&end_time\""
}

# Run a core deck. A run that stops with a time step too small is repeated at 0.9 of the step limit
# and, if it stops again, once more at 0.8: such stops on these decks came and went with changes as
# small as a 1 fF load (ff, 2026-12-20) or an 8 fs shift of the reference edge (ff, 2026-12-23).
# Usage: run_core_deck DECK LOG END_TIME_SECONDS
run_core_deck() {
  local deck=$1 log=$2 end=$3 scale
  ( run_deck "$deck" "$log" "$end" ) 2> "$log.stderr" && return 0
  grep -q 'Timestep too small' "$log" || { cat "$log.stderr" >&2; fail "ngspice failed on $deck, see $log"; }
  cp "$deck" "$deck.first"
  for scale in 0.9 0.8; do
    mv "$log" "$log.before_$scale"
    awk -v k=$scale '/^\.tran / { $5 = scaled($5) } /^\.tran / && $5 !~ /n$/ { $2 = scaled($2) } { print }
      function scaled(x,  unit) { unit = substr(x, length(x)); sub(/[pn]$/, "", x); return sprintf("%.4g%s", x * k, unit) }' \
      "$deck.first" > "$deck"
    echo "note: $(basename "$deck") stopped with a time step too small and was repeated at $scale of its step limit" >&2
    [ $scale = 0.8 ] && break
    ( run_deck "$deck" "$log" "$end" ) 2>> "$log.stderr" && return 0
    grep -q 'Timestep too small' "$log" || { cat "$log.stderr" >&2; fail "ngspice failed on $deck, see $log"; }
  done
  run_deck "$deck" "$log" "$end"
}
