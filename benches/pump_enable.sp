pump enable: vctrl over the first reference cycles after pump_en rises, filter started at a lock point
.include @HEADER@
.include @ROOT@/spice/pfd.sp
.include @ROOT@/spice/charge_pump.sp
.include @ROOT@/spice/cp_bias.sp
.include @ROOT@/spice/loop_filter.sp
.param vlock=0.33 enable_at=4.5n

.subckt kit_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3
Np y a vdd vdd pmos_rvt l=20n nfin=3
.ends kit_inv

* SUPPLY AND STATIC CONTROLS
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
rbias high bias_en 10k
rkick 0 pump_kick 10k
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 high trim3 10k
vpump_en pump_en_src 0 pwl(0 0 {enable_at} 0 {enable_at+20p} {vdd})
rpump pump_en_src pump_en 10k

* CLOCKS
* Reference and divider edges together at 2 ns plus 4 ns steps, so the first pair after the enable
* comes at 6 ns.
vref_src ref0 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
vdiv_src div0 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
xref1 ref0 ref_mid vdd 0 kit_inv
xref2 ref_mid ref vdd 0 kit_inv
xdiv1 div0 div_mid vdd 0 kit_inv
xdiv2 div_mid div vdd 0 kit_inv

* STEP GUARD
* Corners from 60 ps before to 120 ps after every edge, as the pump bench places them
vguard1 guard1 0 pulse(0 1 1.94n 30p 70p 0 4n)
vguard2 guard2 0 pulse(0 1 2.04n 40p 40p 0 4n)
rguard1 guard1 0 1k
rguard2 guard2 0 1k

* DETECTOR, PUMP AND FILTER
xpfd ref div pump_en up upb dn dnb phase_lock flagbias vdd 0 pfd
cphase_lock phase_lock 0 1f $ the logic's input
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
xpump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp vc1 vdd 0 charge_pump
xfilter vcp vc1 vctrl 0 loop_filter
* The ring's gate load on vctrl, as in the pump bench
Nvctrl_load 0 vctrl 0 0 nmos_lvt l=40n nfin=548

* WIRE LOADS BETWEEN BLOCKS
cw1 ref_mid 0 {0.15f*cap_scale}
cw2 div_mid 0 {0.15f*cap_scale}
cw3 ref 0 {1f*cap_scale}
cw4 div 0 {1f*cap_scale}
cw5 up 0 {1f*cap_scale}
cw6 upb 0 {1f*cap_scale}
cw7 dn 0 {1f*cap_scale}
cw8 dnb 0 {1f*cap_scale}
cw9 pbias 0 {1f*cap_scale}
cw10 nbias 0 {1f*cap_scale}
cw11 phase_lock 0 {1f*cap_scale}
cw12 vcp 0 {1f*cap_scale}
cw13 vc1 0 {1f*cap_scale}
cw14 vctrl 0 {1f*cap_scale*wire_scale}

* START
* As in the loop bench: the run starts with uic from the supply, the filter nodes at the lock point,
* the static inputs at their levels and the pump and bias nodes from the idle operating point of
* benches/pump_enable_op.sp, which tools/pump_enable.sh writes into bias_ic.sp. Every other node,
* the detector's and the devices' internal nodes among them, starts at zero.
.ic v(vdd)={vdd} v(high)={vdd} v(vcp)={vlock} v(vc1)={vlock} v(vctrl)={vlock}
.ic v(bias_en)={vdd} v(trim3)={vdd} v(trim0)=0 v(trim1)=0 v(trim2)=0 v(pump_kick)=0 v(pump_en)=0
.ic v(ref_mid)={vdd} v(div_mid)={vdd} v(ref)=0 v(div)=0
.include bias_ic.sp

* FILTER HELD THROUGH THE START
* As the loop bench does, the filter nodes are held at the lock point until 2.5 ns, which takes up the
* charge that the uic start puts on vcp. Without the hold, that charge spreading from vcp into C1 read
* as a drop of up to 0.46 mV after the enable at ff.
vfilter_hold filter_hold 0 {vlock}
vfilter_release filter_release 0 pwl(0 1 2.5n 1 2.52n 0)
sfilter_vcp vcp filter_hold filter_release 0 filter_switch
sfilter_vc1 vc1 filter_hold filter_release 0 filter_switch
sfilter_vctrl vctrl filter_hold filter_release 0 filter_switch
.model filter_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* trtol 1 and this chgtol as in the pump bench. At the default trtol the run at ff stopped with a time step
* too small in the detector reset of the first enabled cycle.
.options method=trap rshunt=1e10 chgtol=3e-16 trtol=1

.control
set noaskquit
tran 1p 42n 0 5p uic

* RESULTS
* vctrl averaged over the last nanosecond before each reference edge, where the pulse's ripple through
* R2 has died out, against the same average before the enable.
meas tran before avg v(vctrl) from=3.5n to=4.5n
let cycle = 1
let largest_mv = 0
while cycle <= 9
  let edge = 2n + (cycle + 1)*4n
  let window = edge - 1n
  meas tran after avg v(vctrl) from=$&window to=$&edge
  let change_mv = (after - before)*1e3
  echo "vctrl_change_mv_$&cycle = $&change_mv"
  if cycle <= 5
    if abs(change_mv) > abs(largest_mv)
      let largest_mv = change_mv
    end
  end
  if cycle = 5
    echo "enable_drop_mv = $&change_mv"
    echo "enable_drop_largest_mv = $&largest_mv"
  end
  let cycle = cycle + 1
end
meas tran vcp_before avg v(vcp) from=3.5n to=4.5n
meas tran vcp_after avg v(vcp) from=25n to=26n
meas tran dump_before avg v(xpump.dump) from=3.5n to=4.5n
meas tran dump_after avg v(xpump.dump) from=25n to=26n
meas tran nb_adj_before avg v(xpump.nb_adj) from=3.5n to=4.5n
meas tran nb_adj_after avg v(xpump.nb_adj) from=25n to=26n
meas tran pbias_before avg v(pbias) from=3.5n to=4.5n
meas tran pbias_after avg v(pbias) from=25n to=26n
let dump_offset_before_mv = (dump_before - vcp_before)*1e3
let dump_offset_after_mv = (dump_after - vcp_after)*1e3
let nb_adj_change_mv = (nb_adj_after - nb_adj_before)*1e3
let pbias_change_mv = (pbias_after - pbias_before)*1e3
echo "dump_offset_before_mv = $&dump_offset_before_mv"
echo "dump_offset_after_mv = $&dump_offset_after_mv"
echo "nb_adj_change_mv = $&nb_adj_change_mv"
echo "pbias_change_mv = $&pbias_change_mv"
let end_time = time[length(time)-1]
echo "end_time_reached = $&end_time"
.endc
.end
