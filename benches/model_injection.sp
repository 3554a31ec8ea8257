model bench injection: phase response, pulse, sample instant, path delays and mismatch on the free-running ring
.param code=13 vc=0.40 ref_at=0.6n late_at=2.2n max_step=2p stop=2.35n late_stop=2.45n
.include @HEADER@
.include @NETLIST@
.csparam step_limit={max_step}
.csparam stop_time={stop}
.csparam late_stop_time={late_stop}
.csparam reference_at={ref_at}
.csparam late_reference_at={late_at}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} {late_at} 20p 20p 2n 8n)
Nk1n k1 src 0 0 nmos_rvt l=20n nfin=3
Nk1p k1 src vdd vdd pmos_rvt l=20n nfin=3
Nk2n ref_in k1 0 0 nmos_rvt l=20n nfin=3
Nk2p ref_in k1 vdd vdd pmos_rvt l=20n nfin=3
rbias_en vdd bias_en 10k
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
cw_pbias pbias 0 {1f*cap_scale}
cw_nbias nbias 0 {1f*cap_scale}
cw_refbias refbias 0 {1f*cap_scale}
xref_buffer ref_in refbias ref_inj ref_buf vdd 0 ref_buffer
cw_ref_inj ref_inj 0 {1f*cap_scale*wire_scale}
cw_ref_buf ref_buf 0 {1f*cap_scale}

* REPLICA PATH
* ref_pfd is the replica's output, as in the core, into a pfd-sized input.
xref_delay ref_buf refbias vctrl band0 band1 band2 band3 band4 ref_pfd vdd 0 ref_delay
cw_ref_pfd ref_pfd 0 {1f*cap_scale}
Nrpn rpfd ref_pfd 0 0 nmos_lvt l=20n nfin=2
Nrpp rpfd ref_pfd vdd vdd pmos_lvt l=20n nfin=2

* INJECTOR AND RING
ven en_src 0 {vdd}
ren en_src inj_en 10k
xinjector ref_inj inj_en refbias n1 inj_seen vdd 0 injector
cw_inj_seen inj_seen 0 {1f*cap_scale*wire_scale}
vctrl vctrl_src 0 {vc}
rctrl vctrl_src vctrl 10k
cw_vctrl vctrl 0 {1f*cap_scale*wire_scale}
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
.ic v(k1)={vdd} v(ref_in)=0 v(k3)={vdd} v(div)=0
.nodeset v(xbias.core_p)=0.5 v(xbias.core_g)=0.32 v(xbias.core_d)=0.49 v(nbias)=0.28 v(pbias)=0.36 v(refbias)=0.18 v(xref_buffer.pmir)=0.48
.options method=trap klu rshunt=1e8 gminsteps=0

.control
set noaskquit
set step = $&step_limit
set stop = $&stop_time
set late_stop = $&late_stop_time
compose far values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

* FREE-RUNNING RING, THEN ONE LATE PULSE
* The ring runs free until the late reference edge, after every fall that the phase response reads.
* The pulse's own timing is taken from that late edge.
tran $step $late_stop 0 $step
let reached = time[length(time)-1]
echo "free_reached = $&reached"
let vsup = v(vdd)[2]
let half = 0.5*vsup
set half = "$&half"
let from = reference_at
meas tran t0 when v(n1)=$half fall=1 td=$&from
meas tran t3 when v(n1)=$half fall=4 td=$&from
let period = (t3 - t0)/3
let tcount = t0 - 0.5*period
let f_hz = 1/period
echo "free_f_hz = $&f_hz"
set tcount = "$&tcount"
set t_nat = "$&t0"
set period = "$&period"
set vsup = "$&vsup"
foreach k @FALLS@
  meas tran tfar when v(n1)=$half fall=$k td=$tcount
  let far[$k] = tfar
end
meas tran t_ref_in when v(ref_in)=$half rise=1
meas tran t_gate when v(xinjector.gate)=$half rise=1
meas tran pulse trig v(xinjector.gate) val=$half rise=1 targ v(xinjector.gate) val=$half fall=1
meas tran t_ck when v(xinjector.ck)=$half rise=1
let delay_gate = t_gate - t_ref_in
let sample_delay = t_ck - t_gate
echo "inj_pulse_s = $&pulse"
echo "inj_seen_delay_s = $&sample_delay"
echo "ref_inj_delay_s = $&delay_gate"
set delay_gate = "$&delay_gate"
set t_ref_in = "$&t_ref_in"
destroy all

* PHASE RESPONSE
* e is the lag of the free-running n1 fall behind the gate rise. Each lag moves the reference so that the
* gate rises e before that fall, and the later falls give the advance. The run at zero lag also gives
* the path delays, the retimer's clocking edge and the mismatch m.
foreach e @LAGS@
  let td_src = late_reference_at + $t_nat - $delay_gate - $e*1e-12 - $t_ref_in
  set td_src = "$&td_src"
  alter @vsrc[pulse] = [ 0 $vsup $td_src 20p 20p 2n 8n ]
  tran $step $stop 0 $step
  let reached = time[length(time)-1]
  meas tran g_rise when v(xinjector.gate)=$half rise=1
  let lag_ps = ($t_nat - g_rise)*1e12
  set line = "lag_ps $e measured_lag_ps $&lag_ps"
  foreach k @FALLS@
    meas tran tfar when v(n1)=$half fall=$k td=$tcount
    let advance_ps = (far[$k] - tfar)*1e12
    set line = "$line advance_$k $&advance_ps"
  end
  echo "prc $line reached $&reached"
  set reached = "$&reached"
  if $e eq 0
    meas tran r_in when v(ref_in)=$half rise=1
    meas tran r_pfd when v(ref_pfd)=$half rise=1
    meas tran d_pfd when v(div_pfd)=$half rise=1
    let before = d_pfd - $period
    meas tran clock_edge when v(n2)=$half rise=1 td=$&before
    let before = g_rise - 0.5*$period
    meas tran n1_fall when v(n1)=$half fall=1 td=$&before
    let ref_pfd_delay = r_pfd - r_in
    let clock_cycles = (clock_edge - n1_fall)/$period
    let retimer_delay = d_pfd - clock_edge
    let mismatch = r_pfd - d_pfd
    echo "ref_pfd_delay_s = $&ref_pfd_delay"
    echo "retimer_clock_cycles = $&clock_cycles"
    echo "retimer_delay_s = $&retimer_delay"
    echo "path_mismatch_s = $&mismatch"
  end
  destroy all
end
echo "end_time_reached = $reached"
.endc
.end
