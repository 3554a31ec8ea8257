injector bench: pulse, sampler and injection strength on the ring
.include @HEADER@
.include @ROOT@/spice/cp_bias.sp
.include @ROOT@/spice/ref_buffer.sp
.include @ROOT@/spice/injector.sp
.include @ROOT@/spice/ring_vco.sp
.include @ROOT@/spice/retimer.sp
.include @ROOT@/spice/ref_delay.sp

* Run with code= (band code) and vc= (vctrl) chosen for the frequency under test, for example
* tools/spice_run.sh tt benches/injector.sp RUN code=11 vc=0.325

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 1n 20p 20p 2n 4n)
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

* REPLICA PATH
xref_delay ref_pfd refbias vctrl band0 band1 band2 band3 band4 ref_delayed vdd 0 ref_delay
cw_ref_delayed ref_delayed 0 {1f*cap_scale}
Nrpn rpfd ref_delayed 0 0 nmos_lvt l=20n nfin=2
Nrpp rpfd ref_delayed vdd vdd pmos_lvt l=20n nfin=2

* INJECTOR AND RING
ven en_src 0 {vdd}
ren en_src inj_en 10k
xinjector ref_inj inj_en refbias n1 inj_seen vdd 0 injector
cw_inj_seen inj_seen 0 {1f*cap_scale*wire_scale}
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

* RETIMER ON N2
* The data input follows the reference, so the retimer output rises on the first n2 edge after injection.
Nk3n k3 src 0 0 nmos_rvt l=20n nfin=3
Nk3p k3 src vdd vdd pmos_rvt l=20n nfin=3
Nk4n div k3 0 0 nmos_rvt l=20n nfin=3
Nk4p div k3 vdd vdd pmos_rvt l=20n nfin=3
xretimer div n2 div_pfd div_clk vdd 0 retimer
cw_div div 0 {1f*cap_scale}
cw_div_pfd div_pfd 0 {1f*cap_scale}
cw_div_clk div_clk 0 {1f*cap_scale}
Npfdn pfd_in div_pfd 0 0 nmos_lvt l=20n nfin=2
Npfdp pfd_in div_pfd vdd vdd pmos_lvt l=20n nfin=2
.ic v(n1)=0 v(n2)={vdd} v(n3)=0

.options method=trap rshunt=1e8 gminsteps=0
.ic v(k1)={vdd} v(ref_in)=0
.nodeset v(xbias.core_p)=0.5 v(xbias.core_g)=0.32 v(xbias.core_d)=0.49 v(nbias)=0.28 v(pbias)=0.36 v(refbias)=0.18 v(xref_buffer.pmir)=0.48
.tran 0.5p 5.2n

.control
* FREE-RUNNING EDGES
alter ven dc=0
run
let vsup = v(vdd)[2]
let half = 0.5*vsup
let lo = 0.1*vsup
let hi = 0.9*vsup
meas tran t0 when v(n1)=$&half fall=1 td=1.25n
meas tran t1 when v(n1)=$&half fall=2 td=1.25n
let period = t1 - t0
let tcount = t0 - 0.5*period
meas tran tfar when v(n1)=$&half fall=13 td=$&tcount
let f_ghz = 1e-9/period
echo "free_f_ghz $&f_ghz"
set vsup = "$&vsup"
set half = "$&half"
set lo = "$&lo"
set hi = "$&hi"
set t_nat = "$&t0"
set t_far = "$&tfar"
set tcount = "$&tcount"

* PULSE
alter ven dc=$vsup
run
meas tran tsrc when v(src)=$half rise=1
meas tran tgate when v(xinjector.gate)=$half rise=1
meas tran width trig v(xinjector.gate) val=$half rise=1 targ v(xinjector.gate) val=$half fall=1
meas tran gate_max max v(xinjector.gate)
meas tran ref_rise trig v(ref_inj) val=$lo rise=1 targ v(ref_inj) val=$hi rise=1
meas tran tck when v(xinjector.ck)=$half rise=1
let sample_after_gate_ps = (tck - tgate)*1e12
let delay_gate = tgate - tsrc
let width_ps = width*1e12
let delay_ps = delay_gate*1e12
echo "pulse_width_ps $&width_ps delay_src_to_gate_ps $&delay_ps gate_max $&gate_max"
echo "sample_after_gate_ps $&sample_after_gate_ps"
set delay_gate = "$&delay_gate"

* PHASE RESPONSE
* e is the lag of the free-running n1 fall behind the pulse gate rise. The advance of an edge twelve
* cycles on gives the correction, and its slope against e gives beta. The replica's output against
* div_pfd in the same run gives the path mismatch m.
foreach e -30 -20 -10 -5 0 5 10 20 30
  let tref = $t_nat - $delay_gate - $e*1e-12 - 10e-12
  set tref = "$&tref"
  alter @vsrc[pulse] = [ 0 $vsup $tref 20p 20p 2n 8n ]
  run
  meas tran tfar when v(n1)=$half fall=13 td=$tcount
  let advance_ps = ($t_far - tfar)*1e12
  meas tran t_ref when v(ref_inj)=$half rise=1
  meas tran t_div when v(div_pfd)=$half rise=1 td=$tref
  let path_ps = (t_div - t_ref)*1e12
  meas tran t_rep when v(ref_delayed)=$half rise=1 td=$tref
  let mismatch_ps = (t_rep - t_div)*1e12
  let t_seen = $tref + 300e-12
  meas tran seen find v(inj_seen) at=$&t_seen
  echo "prc e_ps $e advance_ps $&advance_ps path_ps $&path_ps mismatch_ps $&mismatch_ps inj_seen $&seen"
end
.endc
.end
