# Short runs of the ring with its real loads, for the pump and buffer benches. Sourced, never run.
# Needs: root and SIGNOFF_* from common.sh.

# Usage: ring_deck FILE TITLE NETLIST BAND VCTRL TSTOP MAX_STEP
# The ring drives the injector (off), two tspc23 cells, the retimer and out_buffer into 20 fF, as in
# the ring bench. The caller appends its own .control block.
ring_deck() {
  local file=$1 title=$2 netlist=$3 band=$4 vctrl=$5 tstop=$6 step=$7 bit
  {
    echo "$title"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $netlist"
    echo "vsupply vdd 0 {vdd}"
    echo "vground vss 0 0"

    echo "* CONTROLS"
    echo "vcontrol control_source 0 $vctrl"
    echo "rcontrol control_source vctrl 10k"
    for bit in 0 1 2 3 4; do
      echo "vband$bit band${bit}_source 0 {$(( (band >> bit) & 1 ))*vdd}"
      echo "rband$bit band${bit}_source band$bit 10k"
    done
    echo "vlow low_source 0 0"
    echo "vhigh high_source 0 {vdd}"
    echo "rref low_source ref 10k"
    echo "rinj_en low_source inj_en 10k"
    echo "rrefbias low_source refbias 10k"
    echo "rp1 low_source p1 10k"
    echo "rp2 high_source p2 10k"
    echo "rmodin1 high_source modin1 10k"
    echo "rmodin2 high_source modin2 10k"
    echo "rd low_source d 10k"

    echo "* RING"
    echo "xring vctrl band0 band1 band2 band3 band4 n1 n2 n3 vdd vss ring_vco"
    echo "cwire1 n1 vss {1f*cap_scale*wire_scale}"
    echo "cwire2 n2 vss {1f*cap_scale*wire_scale}"
    echo "cwire3 n3 vss {1f*cap_scale*wire_scale}"
    echo "cwire_vctrl vctrl vss {1f*cap_scale*wire_scale}"

    echo "* LOADS"
    echo "xinjector ref inj_en refbias n1 inj_seen vdd vss injector"
    echo "cinj_seen inj_seen vss {1f*cap_scale}"
    echo "xdivide1 n1 p1 modin1 fo1 modout1 vdd vss tspc23"
    echo "cmodout1 modout1 vss {0.5f*cap_scale}"
    echo "xdivide2 fo1 p2 modin2 fo2 modout2 vdd vss tspc23"
    echo "cfo2 fo2 vss {0.5f*cap_scale}"
    echo "cmodout2 modout2 vss {0.5f*cap_scale}"
    echo "xretimer d n2 div_pfd div_clk vdd vss retimer"
    echo "cdiv_pfd div_pfd vss {1f*cap_scale}"
    echo "cdiv_clk div_clk vss {2f*cap_scale}"
    echo "xbuffer n3 clk_out vdd vss out_buffer"
    echo "cwire_clk_out clk_out vss {1f*cap_scale}"
    echo "cload clk_out vss 20f"

    echo "* START"
    echo "* A 20 fC kick on n1 starts the ring from its operating point, as in the ring bench."
    echo "ikick n1 vss pulse(0 2m 1p 2p 2p 10p 1)"
    echo ".options method=trap klu rshunt=1e9"
    echo ".tran $step $tstop 0 $step"
  } > "$file"
}

# Free-running frequency in GHz, ten periods of n1 after 3 ns, when the floating bank nodes have settled.
# Run as a core deck, so a stop with a time step too small is repeated once at 0.9 of the step limit
# (every ring run at ff stopped once with a trial retimer on n2, 2026-12-23).
# Usage: ring_frequency NAME NETLIST BAND VCTRL
ring_frequency() {
  local name=$1 netlist=$2 band=$3 vctrl=$4 deck log half
  deck=$SIGNOFF_DIR/$name.sp
  log=$SIGNOFF_DIR/$name.log
  half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
  ring_deck "$deck" "ring band $band vctrl $vctrl" "$netlist" "$band" "$vctrl" 5.8n "${ring_step:-3.3p}"
  cat >> "$deck" <<DECK
.save v(n1)
.control
set noaskquit
run
meas tran t_first when v(n1)=$half rise=1 td=3n
meas tran t_last when v(n1)=$half rise=11 td=3n
let frequency = 10/(t_last-t_first)/1e9
echo "frequency_ghz = \$&frequency"
let end_time = time[length(time)-1]
echo "end_time_reached = \$&end_time"
.endc
.end
DECK
  run_core_deck "$deck" "$log" 5.8e-9
  value_of frequency_ghz "$log"
}
