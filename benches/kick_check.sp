injection-test kick: one pump_kick pulse into the filter with the pump held
.include @HEADER@
.include @ROOT@/spice/charge_pump.sp
.include @ROOT@/spice/cp_bias.sp
.include @ROOT@/spice/loop_filter.sp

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
xbias bias_en pbias nbias refbias vdd 0 cp_bias

* KICK PULSE
* One 2 ns pulse at 20 ns, through a kit-sized inverter pair as the logic would drive it. The peak of
* vctrl over its final value shows whether the kick overshoots across R1.
vkick kick_src 0 pwl(0 0 20n 0 20.02n {vdd} 22n {vdd} 22.02n 0)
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
.ic v(vcp)=0.325 v(vc1)=0.325 v(vctrl)=0.325
.options method=trap rshunt=1e10

.control
set noaskquit
tran 2p 60n 0 2p uic
meas tran before avg v(vctrl) from=15n to=19.9n
meas tran after avg v(vctrl) from=50n to=60n
meas tran peak max v(vctrl) from=20n to=60n
let step_mv = (after - before)*1e3
let peak_over_final_mv = (peak - after)*1e3
echo "vctrl_step_mv = $&step_mv"
echo "vctrl_peak_over_final_mv = $&peak_over_final_mv"
.endc
.end
