phase-lock flag: flag read after the falling reference edge against the divider offset
.param vcp=0.325 max_step=20p
.param offset0=0p offset1=0p offset2=-10p offset3=10p offset4=-20p offset5=20p offset6=-25p offset7=25p
.param offset8=-30p offset9=30p offset10=-35p offset11=35p offset12=-40p offset13=40p offset14=-50p offset15=50p
.include @HEADER@
.csparam step_limit={max_step}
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
* Reference edges at 1 ns plus 4 ns steps, and the divider edge of cycle k offset_k after its own.
* Cycle 0 settles the detector and every later cycle is measured. The offsets stand ahead of the
* header, so that the .param lines of a run replace them.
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
+ {41n+offset10} 0 {41.02n+offset10} {vdd} {43n+offset10} {vdd} {43.02n+offset10} 0
+ {45n+offset11} 0 {45.02n+offset11} {vdd} {47n+offset11} {vdd} {47.02n+offset11} 0
+ {49n+offset12} 0 {49.02n+offset12} {vdd} {51n+offset12} {vdd} {51.02n+offset12} 0
+ {53n+offset13} 0 {53.02n+offset13} {vdd} {55n+offset13} {vdd} {55.02n+offset13} 0
+ {57n+offset14} 0 {57.02n+offset14} {vdd} {59n+offset14} {vdd} {59.02n+offset14} 0
+ {61n+offset15} 0 {61.02n+offset15} {vdd} {63n+offset15} {vdd} {63.02n+offset15} 0)
nr1_p ref1 ref0 vdd vdd pmos_rvt l=20n nfin=3
nr1_n ref1 ref0 0 0 nmos_rvt l=20n nfin=3
nr2_p ref ref1 vdd vdd pmos_rvt l=20n nfin=3
nr2_n ref ref1 0 0 nmos_rvt l=20n nfin=3
nd1_p div1 div0 vdd vdd pmos_rvt l=20n nfin=3
nd1_n div1 div0 0 0 nmos_rvt l=20n nfin=3
nd2_p div div1 vdd vdd pmos_rvt l=20n nfin=3
nd2_n div div1 0 0 nmos_rvt l=20n nfin=3

* DETECTOR, PUMP AND LOGIC LOAD
xpfd ref div pump_en up upb dn dnb phase_lock flagbias vdd 0 pfd
xpump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias out kick vdd 0 charge_pump
vout out 0 {vcp}
vkick kick 0 {vcp}
cphase_lock_input phase_lock 0 1f $ the logic's input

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

* STEP GUARD
* Corners around every reference edge let the step grow to 20 ps between edges. Without them the
* run stopped with a time step too small at the first edge of the kit inverters.
vguard guard 0 pwl(0 0 0.94n 1 0.97n 0 0.99n 1 1.01n 0 1.03n 1
+ 1.05n 0 1.08n 1 1.12n 0 2.96n 1 3.04n 0 4.94n 1
+ 4.97n 0 4.99n 1 5.01n 0 5.03n 1 5.05n 0 5.08n 1
+ 5.12n 0 6.96n 1 7.04n 0 8.94n 1 8.97n 0 8.99n 1
+ 9.01n 0 9.03n 1 9.05n 0 9.08n 1 9.12n 0 10.96n 1
+ 11.04n 0 12.94n 1 12.97n 0 12.99n 1 13.01n 0 13.03n 1
+ 13.05n 0 13.08n 1 13.12n 0 14.96n 1 15.04n 0 16.94n 1
+ 16.97n 0 16.99n 1 17.01n 0 17.03n 1 17.05n 0 17.08n 1
+ 17.12n 0 18.96n 1 19.04n 0 20.94n 1 20.97n 0 20.99n 1
+ 21.01n 0 21.03n 1 21.05n 0 21.08n 1 21.12n 0 22.96n 1
+ 23.04n 0 24.94n 1 24.97n 0 24.99n 1 25.01n 0 25.03n 1
+ 25.05n 0 25.08n 1 25.12n 0 26.96n 1 27.04n 0 28.94n 1
+ 28.97n 0 28.99n 1 29.01n 0 29.03n 1 29.05n 0 29.08n 1
+ 29.12n 0 30.96n 1 31.04n 0 32.94n 1 32.97n 0 32.99n 1
+ 33.01n 0 33.03n 1 33.05n 0 33.08n 1 33.12n 0 34.96n 1
+ 35.04n 0 36.94n 1 36.97n 0 36.99n 1 37.01n 0 37.03n 1
+ 37.05n 0 37.08n 1 37.12n 0 38.96n 1 39.04n 0 40.94n 1
+ 40.97n 0 40.99n 1 41.01n 0 41.03n 1 41.05n 0 41.08n 1
+ 41.12n 0 42.96n 1 43.04n 0 44.94n 1 44.97n 0 44.99n 1
+ 45.01n 0 45.03n 1 45.05n 0 45.08n 1 45.12n 0 46.96n 1
+ 47.04n 0 48.94n 1 48.97n 0 48.99n 1 49.01n 0 49.03n 1
+ 49.05n 0 49.08n 1 49.12n 0 50.96n 1 51.04n 0 52.94n 1
+ 52.97n 0 52.99n 1 53.01n 0 53.03n 1 53.05n 0 53.08n 1
+ 53.12n 0 54.96n 1 55.04n 0 56.94n 1 56.97n 0 56.99n 1
+ 57.01n 0 57.03n 1 57.05n 0 57.08n 1 57.12n 0 58.96n 1
+ 59.04n 0 60.94n 1 60.97n 0 60.99n 1 61.01n 0 61.03n 1
+ 61.05n 0 61.08n 1 61.12n 0 62.96n 1 63.04n 0 64.94n 1
+ 64.97n 0 64.99n 1 65.01n 0 65.03n 1 65.05n 0 65.08n 1
+ 65.12n 0 66.96n 1 67.04n 0)
rguard guard 0 1k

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
.options method=trap reltol=1e-4 rshunt=1e10 chgtol=3e-16

.control
set noaskquit
set step = $&step_limit
tran 0.1p 67n 0 $step

* RESULTS
* For every measured cycle k: the edge difference at the detector inputs (divider minus reference,
* at half the supply), the flag 0.2 ns after the falling reference edge, and the flag again 3.9 ns
* after it, just before the next falling edge.
meas tran supply find v(vdd) at=1n
let half = supply/2
let k = 1
while k < 16
  let rise = k + 1
  let after_fall = 3.2e-9 + k*4e-9
  let before_next = 6.9e-9 + k*4e-9
  meas tran t_ref when v(ref)=$&half rise=$&rise
  meas tran t_div when v(div)=$&half rise=$&rise
  meas tran flag_read find v(phase_lock) at=$&after_fall
  meas tran flag_held find v(phase_lock) at=$&before_next
  let error_ps = (t_div - t_ref)*1e12
  let read = flag_read/supply
  let held = flag_held/supply
  echo "cycle $&k error_ps $&error_ps flag $&read held $&held"
  let k = k + 1
end
* rst starts high in reset and falls at the enable, so the second pulse ends on its third fall
meas tran rst_width trig v(xpfd.rst) val=$&half rise=2 targ v(xpfd.rst) val=$&half fall=3
let time_end = time[length(time)-1]
echo "end_time_reached = $&time_end"
.endc
.end
