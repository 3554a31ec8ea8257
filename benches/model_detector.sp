model bench detector: reset pulse, balance point and phase-lock flag threshold at the mid preset
.param vcp=0.325 max_step=20p cycles=5
.include @HEADER@
.include @NETLIST@
.csparam step_limit={max_step}
.csparam cycle_count={cycles}
.csparam stop_time={3n+4n*cycles}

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
vref_src ref0 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
.include @CLOCKS@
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
* The guard source, with corners around every reference edge that let the step grow between edges as
* in the phase-lock deck, stands in the clock file beside the divider source.
rguard guard 0 1k

* START
* The operating point is solved with pump_en low, where reset holds both sides and sets the flag's
* flops, so every latch of the detector has one DC state. The nodesets only give the solver that state:
* without them the operating point failed at 8 of 24 held levels within 1 mV of the mid preset at ff,
* ff with passives 1.2 and ss, -20 C, and without rshunt at 16 of them (2026-12-24).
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
set stop = $&stop_time
tran 0.1p $stop 0 $step
let reached = time[length(time)-1]

* CYCLES
* Per cycle k: the edge difference at the detector inputs (divider minus reference, at half the supply),
* the charge into the pump output in fC (positive when the pump sources), the time that up and dn are
* both high, the flag read 0.2 ns after the falling reference edge and again just before the next one,
* and the race margin of the flag, the delayed leading edge less the lagging edge's clock. Where the
* ramp does not trip within the cycle's leading-edge pulse, lead_late stays low and the margin reads 1e6.
meas tran supply find v(vdd) at=1n
let half = supply/2
let k = 0
while k < cycle_count
  let rise = k + 1
  let from = 0.5e-9 + k*4e-9
  let to = from + 4e-9
  let after_fall = 3.2e-9 + k*4e-9
  let before_next = 6.9e-9 + k*4e-9
  meas tran t_ref when v(ref)=$&half rise=$&rise
  meas tran t_div when v(div)=$&half rise=$&rise
  meas tran q_cycle integ i(vout) from=$&from to=$&to
  meas tran up_rise when v(up)=$&half rise=$&rise
  meas tran up_fall when v(up)=$&half fall=$&rise
  meas tran dn_rise when v(dn)=$&half rise=$&rise
  meas tran dn_fall when v(dn)=$&half fall=$&rise
  meas tran late_peak max v(xpfd.lead_late) from=$&from to=$&to
  meas tran clock_rise when v(xpfd.lag_ck)=$&half rise=$&rise
  meas tran flag_read find v(phase_lock) at=$&after_fall
  meas tran flag_held find v(phase_lock) at=$&before_next
  let error_ps = (t_div - t_ref)*1e12
  let charge_fc = q_cycle*1e15
  let both_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise))*1e12
  let margin_ps = 1e6
  if late_peak gt half
    meas tran late_rise when v(xpfd.lead_late)=$&half rise=1 td=$&from
    let margin_ps = (late_rise - clock_rise)*1e12
  end
  let read = flag_read/supply
  let held = flag_held/supply
  echo "cycle $&k error_ps $&error_ps charge_fc $&charge_fc both_ps $&both_ps margin_ps $&margin_ps flag $&read held $&held"
  let k = k + 1
end
echo "end_time_reached = $&reached"
.endc
.end
