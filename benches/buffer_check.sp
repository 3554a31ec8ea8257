buffer bench: reference buffer edges, replica delay, output buffer duty and power
.include @HEADER@
.include @ROOT@/spice/cp_bias.sp
.include @ROOT@/spice/ref_buffer.sp
.include @ROOT@/spice/injector.sp
.include @ROOT@/spice/ref_delay.sp
.include @ROOT@/spice/out_buffer.sp
.include @ROOT@/spice/ring_vco.sp

* Run with code= (band code) and vc= (vctrl) for the ring frequency under test, for example
* tools/spice_run.sh ss benches/buffer_check.sp RUN code=3 vc=0.35

* REFERENCE PATH
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0.3n 20p 20p 2n 4n)
Nk1n k1 src 0 0 nmos_rvt l=20n nfin=3
Nk1p k1 src vdd vdd pmos_rvt l=20n nfin=3
Nk2n ref_in k1 0 0 nmos_rvt l=20n nfin=3
Nk2p ref_in k1 vdd vdd pmos_rvt l=20n nfin=3
rbias_en vdd bias_en 10k
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
cw_pbias pbias 0 {1f*cap_scale}
cw_nbias nbias 0 {1f*cap_scale}
cw_refbias refbias 0 {1f*cap_scale}
xref_buffer ref_in refbias ref_inj ref_pfd vdd 0 ref_buffer
cw_ref_inj ref_inj 0 {1f*cap_scale*wire_scale}
cw_ref_pfd ref_pfd 0 {1f*cap_scale}
ren 0 inj_en 10k
xinjector ref_inj inj_en refbias ring_dummy inj_seen vdd 0 injector
cring_dummy ring_dummy 0 {400f*cap_scale}
xref_delay ref_pfd refbias vctrl band0 band1 band2 band3 band4 ref_delayed vdd 0 ref_delay
cw_ref_delayed ref_delayed 0 {1f*cap_scale}
Npfdn pfd_in ref_delayed 0 0 nmos_lvt l=20n nfin=2
Npfdp pfd_in ref_delayed vdd vdd pmos_lvt l=20n nfin=2

* RING AND OUTPUT BUFFER
vctrl vctrl_src 0 {vc}
rctrl vctrl_src vctrl 10k
vb0 bs0 0 {vdd*(code-2*floor(code/2))}
vb1 bs1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 bs2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 bs3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 bs4 0 {vdd*floor(code/16)}
rb0 bs0 band0 10k
rb1 bs1 band1 10k
rb2 bs2 band2 10k
rb3 bs3 band3 10k
rb4 bs4 band4 10k
xring_vco vctrl band0 band1 band2 band3 band4 n1 n2 n3 vdd 0 ring_vco
cw_n1 n1 0 {1f*cap_scale*wire_scale}
cw_n2 n2 0 {1f*cap_scale*wire_scale}
cw_n3 n3 0 {1f*cap_scale*wire_scale}
vdd_out vdd_out 0 {vdd}
xout_buffer n3 clk_out vdd_out 0 out_buffer
cw_clk_out clk_out 0 {1f*cap_scale}
cload clk_out 0 {20f*cap_scale}
.ic v(n1)=0 v(n2)={vdd} v(n3)=0

.options method=trap rshunt=1e8 gminsteps=0
.ic v(k1)={vdd} v(ref_in)=0
.nodeset v(xbias.core_p)=0.5 v(xbias.core_g)=0.32 v(xbias.core_d)=0.49 v(nbias)=0.28 v(pbias)=0.36 v(refbias)=0.18 v(xref_buffer.pmir)=0.48
.tran 0.5p 2.4n

.control
run
let vsup = v(vdd)[2]
let half = 0.5*vsup
let lo = 0.1*vsup
let hi = 0.9*vsup

* REFERENCE BUFFER
meas tran inj_rise trig v(ref_inj) val=$&lo rise=1 targ v(ref_inj) val=$&hi rise=1
meas tran inj_fall trig v(ref_inj) val=$&hi fall=1 targ v(ref_inj) val=$&lo fall=1
meas tran pfd_rise trig v(ref_pfd) val=$&lo rise=1 targ v(ref_pfd) val=$&hi rise=1
meas tran pfd_fall trig v(ref_pfd) val=$&hi fall=1 targ v(ref_pfd) val=$&lo fall=1
meas tran buffer_delay trig v(ref_in) val=$&half rise=1 targ v(ref_inj) val=$&half rise=1

* REPLICA DELAY
meas tran replica_delay trig v(ref_pfd) val=$&half rise=1 targ v(ref_delayed) val=$&half rise=1

* OUTPUT BUFFER
meas tran r1 when v(clk_out)=$&half rise=4 td=1.2n
meas tran r2 when v(clk_out)=$&half rise=5 td=1.2n
meas tran f1 when v(clk_out)=$&half fall=1 td=$&r1
meas tran s1 when v(n3)=$&half rise=4 td=1.2n
meas tran s2 when v(n3)=$&half rise=5 td=1.2n
meas tran g1 when v(n3)=$&half fall=1 td=$&s1
let f_ghz = 1e-9/(r2 - r1)
let duty_out = 100*(f1 - r1)/(r2 - r1)
let duty_n3 = 100*(g1 - s1)/(s2 - s1)
meas tran i_out avg i(vdd_out) from=$&r1 to=$&r2
let p_out_mw = -1e3*i_out*vsup
print f_ghz duty_out duty_n3 p_out_mw
.endc
.end
