injection-test kick: pump_kick asserted then released with the pump held, at three points of the vctrl window
.include @HEADER@
.include @ROOT@/spice/charge_pump.sp
.include @ROOT@/spice/cp_bias.sp
.include @ROOT@/spice/loop_filter.sp
.param vstart=0.325

* SUPPLY AND STATIC CONTROLS
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
rbias high bias_en 10k
rpump 0 pump_en 10k
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 high trim3 10k
rup 0 up 10k
rupb high upb 10k
rdn 0 dn 10k
rdnb high dnb 10k
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias

* KICK LEVEL
* Asserted at 20 ns and released at 140 ns, through a kit-sized inverter pair as the logic would drive it.
vkick kick_src 0 pwl(0 0 20n 0 20.02n {vdd} 140n {vdd} 140.02n 0)
nk1_p kick_mid kick_src vdd vdd pmos_rvt l=20n nfin=3
nk1_n kick_mid kick_src 0 0 nmos_rvt l=20n nfin=3
nk2_p pump_kick kick_mid vdd vdd pmos_rvt l=20n nfin=3
nk2_n pump_kick kick_mid 0 0 nmos_rvt l=20n nfin=3

* PUMP AND FILTER
xpump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp vc1 vdd 0 charge_pump
xfilter vcp vc1 vctrl 0 loop_filter
cvcp vcp 0 {1f*cap_scale}
cvc1 vc1 0 {1f*cap_scale}
cvctrl vctrl 0 {1f*cap_scale}
.ic v(vcp)={vstart} v(vc1)={vstart} v(vctrl)={vstart}
.options method=trap rshunt=1e10

* The pump output node with C2 settles through R1 in about 12 ns at tt, so each level is held 120 ns
* and read over its last 10 ns. The overshoot is how far vctrl passes its settled value in the direction of each step.
.control
set noaskquit
foreach start 0.20 0.325 0.45
  alterparam vstart = $start
  reset
  tran 10p 260n 0 10p
  meas tran before avg v(vctrl) from=15n to=19.9n
  meas tran kicked avg v(vctrl) from=130n to=139.9n
  meas tran released avg v(vctrl) from=250n to=260n
  meas tran low min v(vctrl) from=20n to=140n
  meas tran high max v(vctrl) from=140n to=260n
  let kick_mv = (kicked - before)*1e3
  let back_mv = (released - kicked)*1e3
  let back_ratio = -back_mv/kick_mv
  let kick_overshoot_mv = (kicked - low)*1e3
  let back_overshoot_mv = (high - released)*1e3
  echo "start_v = $start"
  echo "vctrl_kick_mv = $&kick_mv"
  echo "vctrl_back_mv = $&back_mv"
  echo "back_ratio = $&back_ratio"
  echo "kick_overshoot_mv = $&kick_overshoot_mv"
  echo "back_overshoot_mv = $&back_overshoot_mv"
end
.endc
.end
