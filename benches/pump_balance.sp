pump balance: net charge per reference cycle against the divider offset, pump output held at vcp
.param cycles=11 first_offset=-4p offset_step=4p
.include @HEADER@
.include @ROOT@/spice/pfd.sp
.include @ROOT@/spice/charge_pump.sp
.include @ROOT@/spice/cp_bias.sp

* SUPPLY AND STATIC CONTROLS
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
rbias high bias_en 10k
* The pump is enabled at 0.3 ns, before the first reference edge, as the logic enables it.
vpump pump_source 0 pwl(0 0 0.3n 0 0.32n {vdd})
rpump pump_source pump_en 10k
rkick 0 pump_kick 10k
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 high trim3 10k
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias

* CLOCKS
* Reference edges at 1 ns plus 4 ns steps. The divider edge of cycle k comes offset_k after it.
* Cycle 0 settles the detector, and each offset then runs for two cycles, of which the second is
* measured, because the dump node carries a little of one cycle's charge into the next. The
* defaults of cycles, first_offset and offset_step stand ahead of the header, so that a .param line
* of the header replaces them (a shorter run with moved offsets for each mismatch seed).
.param offset0=0 offset1={first_offset} offset2={first_offset}
.param offset3={first_offset+offset_step} offset4={first_offset+offset_step}
.param offset5={first_offset+2*offset_step} offset6={first_offset+2*offset_step}
.param offset7={first_offset+3*offset_step} offset8={first_offset+3*offset_step}
.param offset9={first_offset+4*offset_step} offset10={first_offset+4*offset_step}
.csparam cycles={cycles}
.csparam stop_time={0.6n+cycles*4n}
vref_src ref0 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vdiv_src div0 0 pwl(0 0
+ {1n+offset0} 0 {1.02n+offset0} {vdd} {3n+offset0} {vdd} {3.02n+offset0} 0
+ {5n+offset1} 0 {5.02n+offset1} {vdd} {7n+offset1} {vdd} {7.02n+offset1} 0
+ {9n+offset2} 0 {9.02n+offset2} {vdd} {11n+offset2} {vdd} {11.02n+offset2} 0
+ {13n+offset3} 0 {13.02n+offset3} {vdd} {15n+offset3} {vdd} {15.02n+offset3} 0
+ {17n+offset4} 0 {17.02n+offset4} {vdd} {19n+offset4} {vdd} {19.02n+offset4} 0
+ {21n+offset5} 0 {21.02n+offset5} {vdd} {23n+offset5} {vdd} {23.02n+offset5} 0
+ {25n+offset6} 0 {25.02n+offset6} {vdd} {27n+offset6} {vdd} {27.02n+offset6} 0
+ {29n+offset7} 0 {29.02n+offset7} {vdd} {31n+offset7} {vdd} {31.02n+offset7} 0
+ {33n+offset8} 0 {33.02n+offset8} {vdd} {35n+offset8} {vdd} {35.02n+offset8} 0
+ {37n+offset9} 0 {37.02n+offset9} {vdd} {39n+offset9} {vdd} {39.02n+offset9} 0
+ {41n+offset10} 0 {41.02n+offset10} {vdd} {43n+offset10} {vdd} {43.02n+offset10} 0)
nr1_p ref1 ref0 vdd vdd pmos_rvt l=20n nfin=3
nr1_n ref1 ref0 0 0 nmos_rvt l=20n nfin=3
nr2_p ref ref1 vdd vdd pmos_rvt l=20n nfin=3
nr2_n ref ref1 0 0 nmos_rvt l=20n nfin=3
nd1_p div1 div0 vdd vdd pmos_rvt l=20n nfin=3
nd1_n div1 div0 0 0 nmos_rvt l=20n nfin=3
nd2_p div div1 vdd vdd pmos_rvt l=20n nfin=3
nd2_n div div1 0 0 nmos_rvt l=20n nfin=3

* DETECTOR AND PUMP
* The pump output and kick node sit on sources at vcp, so the replica amplifier and the dump
* follower settle to it, and the net charge of a cycle is the integral of the output source current.
xpfd ref div pump_en up upb dn dnb phase_lock flagbias vdd 0 pfd
cphase_lock phase_lock 0 1f
xpump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias out kick vdd 0 charge_pump
vout out 0 {vcp}
vkick kick 0 {vcp}

* WIRE LOADS BETWEEN BLOCKS
cw1 ref 0 {1f*cap_scale}
cw2 div 0 {1f*cap_scale}
cw3 up 0 {1f*cap_scale}
cw4 upb 0 {1f*cap_scale}
cw5 dn 0 {1f*cap_scale}
cw6 dnb 0 {1f*cap_scale}
cw7 pbias 0 {1f*cap_scale}
cw8 nbias 0 {1f*cap_scale}
cw9 phase_lock 0 {1f*cap_scale}
cw10 flagbias 0 {1f*cap_scale}

* START
* The operating point is solved with pump_en low, where reset holds both sides and sets the flag's
* flops, so every latch of the detector has one DC state. The nodesets give the solver that state and
* rshunt stays, as in the model bench's detector deck, whose operating point failed at ff, -20 C without
* either of them (2026-12-24).
.nodeset v(ref1)={vdd} v(div1)={vdd} v(ref)=0 v(div)=0 v(pump_en)=0
.nodeset v(xpfd.ra)=0 v(xpfd.da)=0 v(xpfd.rak)={vdd} v(xpfd.dak)={vdd} v(xpfd.rst)={vdd}
.nodeset v(xpfd.rb)={vdd} v(xpfd.db)={vdd} v(xpfd.up_inner)=0 v(xpfd.dn_inner)=0 v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
.nodeset v(xpfd.both)=0 v(xpfd.dl1)={vdd} v(xpfd.dl2)=0 v(xpfd.dl3)={vdd} v(xpfd.dl4)=0 v(xpfd.dl5)={vdd} v(xpfd.dl6)=0 v(xpfd.dl7)={vdd}
.nodeset v(xpfd.up_tap)={vdd} v(xpfd.dn_tap)={vdd} v(xpfd.lead)=0 v(xpfd.lag)=0 v(xpfd.ramp)={vdd} v(xpfd.lead_late)=0
.nodeset v(xpfd.lag_ckb)={vdd} v(xpfd.lag_ck)=0 v(xpfd.am)=0 v(xpfd.amb)={vdd} v(xpfd.afb)=0 v(xpfd.ams1)={vdd} v(xpfd.ams2)=0
.nodeset v(xpfd.far)={vdd} v(xpfd.near)=0 v(xpfd.ra_ck)=0 v(xpfd.da_ck)=0 v(xpfd.ra_ckb)={vdd}
.nodeset v(xpfd.bm)=0 v(xpfd.bmb)={vdd} v(xpfd.flag_b)={vdd} v(xpfd.flag_hold)=0 v(phase_lock)=0
.options method=trap reltol=1e-4 rshunt=1e10

.control
set noaskquit
set stop = $&stop_time
tran 0.1p $stop 0 1p

* RESULTS
* q_k is the charge into the output over cycle k in fC, positive when the pump sources.
let k = 0
while k < cycles
  let from = 0.5e-9 + k*4e-9
  let to = from + 4e-9
  meas tran q_cycle integ i(vout) from=$&from to=$&to
  let q = q_cycle*1e15
  echo "q_$&k = $&q"
  let k = k + 1
end
meas tran supply find v(vdd) at=1n
let half = supply/2
* rst starts high in reset and falls at the enable, so the fifth pulse ends on its sixth fall
meas tran rst_width trig v(xpfd.rst) val=$&half rise=5 targ v(xpfd.rst) val=$&half fall=6
meas tran up_width trig v(up) val=$&half rise=5 targ v(up) val=$&half fall=5
meas tran dn_width trig v(dn) val=$&half rise=5 targ v(dn) val=$&half fall=5
let late = stop_time - 0.2e-9
meas tran nb_adj_start find v(xpump.nb_adj) at=0.9n
meas tran nb_adj_end find v(xpump.nb_adj) at=$&late
meas tran dump_start find v(xpump.dump) at=0.9n
meas tran dump_end find v(xpump.dump) at=$&late
let time_end = time[length(time)-1]
echo "end_time_reached = $&time_end"
.endc
.end
