pump path check: ref and div edges 20 ps apart into pfd, pump and filter
.include @HEADER@
.include @ROOT@/spice/pfd.sp
.include @ROOT@/spice/charge_pump.sp
.include @ROOT@/spice/cp_bias.sp
.include @ROOT@/spice/loop_filter.sp

* SUPPLY AND STATIC CONTROLS
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
Rbias high bias_en 10k
Rpump high pump_en 10k
Rkick 0 pump_kick 10k
Rtrim0 0 trim0 10k
Rtrim1 0 trim1 10k
Rtrim2 0 trim2 10k
Rtrim3 high trim3 10k
Xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias

* CLOCKS
* One rising edge on each input. Path a sees div 20 ps after ref, path b 20 ps before it.
vearly_src early0 0 pwl(0 0 3n 0 3.02n {vdd})
vlate_src late0 0 pwl(0 0 3.02n 0 3.04n {vdd})
Nea1_p ea1 early0 vdd vdd pmos_rvt l=20n nfin=3
Nea1_n ea1 early0 0 0 nmos_rvt l=20n nfin=3
Nea2_p early ea1 vdd vdd pmos_rvt l=20n nfin=3
Nea2_n early ea1 0 0 nmos_rvt l=20n nfin=3
Nla1_p la1 late0 vdd vdd pmos_rvt l=20n nfin=3
Nla1_n la1 late0 0 0 nmos_rvt l=20n nfin=3
Nla2_p late la1 vdd vdd pmos_rvt l=20n nfin=3
Nla2_n late la1 0 0 nmos_rvt l=20n nfin=3

* PATH A, DIV LATE
Xpfd_a early late pump_en up_a upb_a dn_a dnb_a phase_lock_a flagbias vdd 0 pfd
Cphase_lock_a phase_lock_a 0 {1f+1f*cap_scale}
Xpump_a up_a upb_a dn_a dnb_a pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp_a vc1_a vdd 0 charge_pump
Xfilter_a vcp_a vc1_a vctrl_a 0 loop_filter
Cvcp_a vcp_a 0 {1f*cap_scale}
Cvc1_a vc1_a 0 {1f*cap_scale}

* PATH B, DIV EARLY
Xpfd_b late early pump_en up_b upb_b dn_b dnb_b phase_lock_b flagbias vdd 0 pfd
Cphase_lock_b phase_lock_b 0 {1f+1f*cap_scale}
Xpump_b up_b upb_b dn_b dnb_b pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp_b vc1_b vdd 0 charge_pump
Xfilter_b vcp_b vc1_b vctrl_b 0 loop_filter
Cvcp_b vcp_b 0 {1f*cap_scale}
Cvc1_b vc1_b 0 {1f*cap_scale}

* INITIAL STATE
* The detector nodes are set for the operating point, which does not converge at ff without them.
.ic v(vcp_a)=0.325 v(vc1_a)=0.325 v(vctrl_a)=0.325 v(vcp_b)=0.325 v(vc1_b)=0.325 v(vctrl_b)=0.325
.ic v(xpfd_a.ra)={vdd} v(xpfd_a.rb)={vdd} v(xpfd_a.da)={vdd} v(xpfd_a.db)={vdd} v(up_a)=0 v(dn_a)=0 v(xpfd_a.rst)=0
.ic v(xpfd_b.ra)={vdd} v(xpfd_b.rb)={vdd} v(xpfd_b.da)={vdd} v(xpfd_b.db)={vdd} v(up_b)=0 v(dn_b)=0 v(xpfd_b.rst)=0

.options method=trap
.tran 0.5p 6n

* RESULTS
* The pulse widths are at half supply. vcp_a must rise and vcp_b must fall.
.meas tran rst_width trig v(xpfd_a.rst) val={vdd/2} rise=1 targ v(xpfd_a.rst) val={vdd/2} fall=1
.meas tran up_width_a trig v(up_a) val={vdd/2} rise=1 targ v(up_a) val={vdd/2} fall=1
.meas tran dn_width_a trig v(dn_a) val={vdd/2} rise=1 targ v(dn_a) val={vdd/2} fall=1
.meas tran up_width_b trig v(up_b) val={vdd/2} rise=1 targ v(up_b) val={vdd/2} fall=1
.meas tran dn_width_b trig v(dn_b) val={vdd/2} rise=1 targ v(dn_b) val={vdd/2} fall=1
.meas tran vcp_a_start find v(vcp_a) at=2.9n
.meas tran vcp_a_end find v(vcp_a) at=5.9n
.meas tran vcp_b_start find v(vcp_b) at=2.9n
.meas tran vcp_b_end find v(vcp_b) at=5.9n
.meas tran step_a param='vcp_a_end-vcp_a_start'
.meas tran step_b param='vcp_b_end-vcp_b_start'
.meas tran time_reached find v(vdd) at=6n
.end
