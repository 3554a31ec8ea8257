pump charge: net charge a reference cycle at two detector offsets, filter held at the lock point
.include @HEADER@
.include @NETLIST@
.param error_a=@ERROR_A@p error_b=@ERROR_B@p

.subckt kit_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3
Np y a vdd vdd pmos_rvt l=20n nfin=3
.ends kit_inv

* DETECTOR AND PUMP AT ONE OFFSET
* The pump bench's closed-loop deck without its oscillator and filter, with the same node names. The
* divider is a pulse source error after the reference. vcp, vc1 and vctrl are one node, held by a
* source outside at the lock point, so the filter carries no current and the source takes the net
* charge of the pump, the preset switches' leakage and the ring's gate load.
.subckt pump_offset held vdd error=0
vref ref_source 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
xref1 ref_source ref_mid vdd 0 kit_inv
xref2 ref_mid ref_pfd vdd 0 kit_inv
vdivider divider_source 0 pulse(0 {vdd} {2n+error} 20p 20p 1.98n 4n)
xdiv1 divider_source divider_mid vdd 0 kit_inv
xdiv2 divider_mid div_pfd vdd 0 kit_inv

* CONTROLS
v_bias_en bias_en_src 0 {vdd}
r_bias_en bias_en_src bias_en 10k
v_pump_en pump_en_src 0 {vdd}
r_pump_en pump_en_src pump_en 10k
v_pump_kick pump_kick_src 0 0
r_pump_kick pump_kick_src pump_kick 10k
v_trim0 trim0_src 0 0
r_trim0 trim0_src trim0 10k
v_trim1 trim1_src 0 0
r_trim1 trim1_src trim1 10k
v_trim2 trim2_src 0 0
r_trim2 trim2_src trim2 10k
v_trim3 trim3_src 0 {vdd}
r_trim3 trim3_src trim3 10k
v_preset0 preset0_src 0 0
r_preset0 preset0_src preset0 10k
v_preset1 preset1_src 0 0
r_preset1 preset1_src preset1 10k

* DETECTOR, PUMP AND PRESET
xpfd ref_pfd div_pfd pump_en up upb dn dnb phase_lock flagbias vdd 0 pfd
cphase_lock phase_lock 0 1f
xcp_bias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
xcharge_pump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias held held vdd 0 charge_pump
xvctrl_preset preset0 preset1 held held vdd 0 vctrl_preset
Nvctrl_load 0 held 0 0 nmos_lvt l=40n nfin=548

* WIRE LOADS BETWEEN BLOCKS
cw_ref_mid ref_mid 0 {0.15f*cap_scale}
cw_divider_mid divider_mid 0 {0.15f*cap_scale}
cw_ref_pfd ref_pfd 0 {1f*cap_scale}
cw_div_pfd div_pfd 0 {1f*cap_scale}
cw_up up 0 {1f*cap_scale}
cw_upb upb 0 {1f*cap_scale}
cw_dn dn 0 {1f*cap_scale}
cw_dnb dnb 0 {1f*cap_scale}
cw_pbias pbias 0 {1f*cap_scale}
cw_nbias nbias 0 {1f*cap_scale}
cw_phase_lock phase_lock 0 {1f*cap_scale}
.ends pump_offset

vdd vdd 0 {vdd}
xa held_a vdd pump_offset error={error_a}
xb held_b vdd pump_offset error={error_b}
vhold_a held_a 0 @VCTRL@
vhold_b held_b 0 @VCTRL@

* STEP GUARD
* Corners at the closed-loop deck's guard offsets, so that both decks take their steps alike.
vguard guard 0 pwl(0 0 1940p 1 1970p 0 2040p 1 2080p 0 2120p 1 3960p 0 4040p 1)
rguard guard 0 1k

* START
* Idle detector, and every other node from the nominal operating point of the closed-loop deck
.ic v(xa.xpfd.ra)={vdd} v(xa.xpfd.rb)={vdd} v(xa.xpfd.da)={vdd} v(xa.xpfd.db)={vdd} v(xa.up)=0 v(xa.dn)=0 v(xa.xpfd.rst)=0
.ic v(xb.xpfd.ra)={vdd} v(xb.xpfd.rb)={vdd} v(xb.xpfd.da)={vdd} v(xb.xpfd.db)={vdd} v(xb.up)=0 v(xb.dn)=0 v(xb.xpfd.rst)=0
.include @NODESET@
* The closed-loop deck runs at trtol 1, which ngspice sets for its XSPICE oscillator, and at this
* chgtol. Both are set here so that the two decks place the detector edges alike.
.options method=trap klu rshunt=1e10 chgtol=3e-16 trtol=1
.save v(vdd) v(xa.ref_pfd) v(xa.div_pfd) v(xb.ref_pfd) v(xb.div_pfd) i(vhold_a) i(vhold_b)
.tran 1p 5n 0 1n

.control
set noaskquit
run

* RESULTS
* Charge into each held node over the cycle from 1 ns before the reference edge, in fC, and the offset
* at the detector inputs. One cycle is enough because the run starts from the seed's own operating
* point: the first and second cycles gave balance points at most 0.016 ps apart over the 20 seeds at tt.
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran error_a trig v(xa.ref_pfd) val=$&half rise=1 targ v(xa.div_pfd) val=$&half rise=1
meas tran error_b trig v(xb.ref_pfd) val=$&half rise=1 targ v(xb.div_pfd) val=$&half rise=1
meas tran qa0 integ i(vhold_a) from=1n to=5n
meas tran qb0 integ i(vhold_b) from=1n to=5n
let error_a_ps = error_a*1e12
let error_b_ps = error_b*1e12
let charge_a_0_fc = qa0*1e15
let charge_b_0_fc = qb0*1e15
set numdgt=12
print error_a_ps error_b_ps charge_a_0_fc charge_b_0_fc
let end_time = time[length(time)-1]
echo "end_time_reached = $&end_time"
.endc
.end
