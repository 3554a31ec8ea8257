* Behavioural stand-ins for the loop swap bench. Each has the ports of the block it replaces.
* Bench use only: the product never instantiates these.

* RING
* Phase integrator in cycles; n3 lags n1 by a third of a period and n2 by two thirds, as in the
* transistor ring. Gain law fitted to the ring bench at tt (see the swap record).
.subckt ring_vco_stand_in vctrl band0 band1 band2 band3 band4 n1 n2 n3 vdd vss
+ f_fast=11.86e9 step=0.087 gain=0.84
bcode code vss v = (v(band0,vss) > vdd/2 ? 1 : 0) + (v(band1,vss) > vdd/2 ? 2 : 0) + (v(band2,vss) > vdd/2 ? 4 : 0)
+ + (v(band3,vss) > vdd/2 ? 8 : 0) + (v(band4,vss) > vdd/2 ? 16 : 0)
bfrequency frequency vss v = f_fast / (1 + step * v(code)) * (1 + gain * (v(vctrl,vss) - 0.325)) * 1e-9
bphase vss phase i = v(frequency)
cphase phase vss 1e-9
rphase phase vss 1e12
b1 n1i vss v = vdd * (0.5 + 0.5 * tanh(6 * sin(2 * pi * v(phase))))
b2 n2i vss v = vdd * (0.5 + 0.5 * tanh(6 * sin(2 * pi * (v(phase) - 2/3))))
b3 n3i vss v = vdd * (0.5 + 0.5 * tanh(6 * sin(2 * pi * (v(phase) - 1/3))))
r1 n1i n1 300
r2 n2i n2 300
r3 n3i n3 300
.ends ring_vco_stand_in

* DIVIDER
.subckt divider_stand_in fin mc0 mc1 mc2 mc3 out vdd vss ratio=24
cin fin vss 0.5f
a_in [fin] [fin_d] divider_adc
a_count fin_d out_d divider_count
a_out [out_d] [out_a] divider_dac
rout out_a out 500
.model divider_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model divider_count d_fdiv(div_factor={ratio} high_cycles=1 i_count=0 rise_delay=10e-12 fall_delay=10e-12)
.model divider_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.ends divider_stand_in

* RETIMER
.subckt retimer_stand_in d clk div_pfd div_clk vdd vss
cin_d d vss 0.3f
cin_clk clk vss 0.3f
a_in [d clk] [d_d clk_d] retimer_adc
a_flop d_d clk_d zero zero q_d qb_d retimer_flop
a_zero zero retimer_low
a_out [q_d q_d] [pfd_a clk_a] retimer_dac
rpfd pfd_a div_pfd 500
rclk clk_a div_clk 500
.model retimer_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model retimer_flop d_dff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12)
.model retimer_low d_pulldown
.model retimer_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.ends retimer_stand_in

* PHASE DETECTOR
* Reset 30 ps after both flops are set, and held while pump_en is low.
.subckt pfd_stand_in ref div pump_en up upb dn dnb phase_lock flagbias vdd vss
cin_ref ref vss 0.3f
cin_div div vss 0.3f
a_in [ref div pump_en] [ref_d div_d enable_d] pfd_adc
a_up one ref_d zero reset_d up_d upb_d pfd_flop
a_dn one div_d zero reset_d dn_d dnb_d pfd_flop
a_both [up_d dn_d] both_d pfd_and
a_disabled enable_d disabled_d pfd_not
a_reset [both_d disabled_d] reset_d pfd_or
a_one one pfd_high
a_zero zero pfd_low
a_out [up_d upb_d dn_d dnb_d] [up_a upb_a dn_a dnb_a] pfd_dac
rup up_a up 300
rupb upb_a upb 300
rdn dn_a dn 300
rdnb dnb_a dnb 300
rphase_lock phase_lock vss 10k
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 data_load=0 clk_load=0)
.model pfd_and d_and(rise_delay=30e-12 fall_delay=30e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_high d_pullup
.model pfd_low d_pulldown
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends pfd_stand_in

* CHARGE PUMP AND BIAS
.subckt charge_pump_stand_in up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias out kick vdd vss
bcode code vss v = (v(trim0,vss) > vdd/2 ? 1 : 0) + (v(trim1,vss) > vdd/2 ? 2 : 0) + (v(trim2,vss) > vdd/2 ? 4 : 0)
+ + (v(trim3,vss) > vdd/2 ? 8 : 0)
bpump vss out i = (v(pump_en,vss) > vdd/2 ? 1 : 0) * 2.75e-6 * v(code) * (v(up,vss) - v(dn,vss)) / vdd
rkick kick vss 1e12
.ends charge_pump_stand_in

.subckt cp_bias_stand_in bias_en pbias nbias refbias flagbias vdd vss
rp pbias vss 1e12
rn nbias vss 1e12
rr refbias vss 1e12
rf flagbias vss 1e12
.ends cp_bias_stand_in

.subckt vctrl_preset_stand_in preset0 preset1 vcp vc1 vdd vss
rvc1 vc1 vss 1e12
rvcp vcp vss 1e12
.ends vctrl_preset_stand_in

* REFERENCE PATH
.subckt ref_buffer_stand_in ref_in refbias ref_inj ref_pfd vdd vss
cin ref_in vss 0.5f
b1 inj_a vss v = vdd * (0.5 + 0.5 * tanh(20 * (v(ref_in,vss) - vdd/2)))
b2 pfd_a vss v = vdd * (0.5 + 0.5 * tanh(20 * (v(ref_in,vss) - vdd/2)))
r1 inj_a ref_inj 1k
r2 pfd_a ref_pfd 1k
.ends ref_buffer_stand_in

.subckt ref_delay_stand_in in refbias vctrl band0 band1 band2 band3 band4 out vdd vss
cin in vss 0.5f
tline in vss late vss z0=1k td=40p
rterm late vss 1k
b1 out_a vss v = vdd * (0.5 + 0.5 * tanh(20 * (2 * v(late,vss) - vdd/2)))
r1 out_a out 500
.ends ref_delay_stand_in

.subckt injector_stand_in ref inj_en refbias ring inj_seen vdd vss
cin ref vss 0.5f
rseen inj_seen vss 10k
.ends injector_stand_in

.subckt out_buffer_stand_in in clk_out vdd vss
cin in vss 0.5f
b1 out_a vss v = vdd * (0.5 + 0.5 * tanh(20 * (v(in,vss) - vdd/2)))
r1 out_a clk_out 300
.ends out_buffer_stand_in

* RING, DIVIDER AND RETIMER AS ONE PHASE MODEL
* For the settling run of the loop bench. The ring is its phase in cycles, with the frequency law
* ring_law(vctrl) that the bench measures on the transistor ring at its corner. n1 is held at half supply
* behind a zero-volt source, so the transistor injector's own pull-down current sets when and how hard
* injection acts: each pulse pulls the phase towards a whole cycle, by beta of its error once the bench
* has set correction to beta over the pulse charge. The retimed divider edge comes divider_phase cycles
* after a whole cycle, every ratio cycles, through two kit-sized inverters. The deck must start it with
* uic and an initial phase.
* The node holds the phase less center times time, so that it stays within some tens of cycles. Held
* whole, it grew to thousands of volts over a settling run, and the solver's tolerances, which are relative,
* loosened with it.
.subckt ring_phase_stand_in vctrl band0 band1 band2 band3 band4 n1 n2 n3 div_pfd div_clk vdd vss
+ ratio=24 correction=0 divider_phase=0.4 center=6e9
vhold n1_held vss {vdd/2}
vsense n1 n1_held 0
rn2 n2 vss 100k
rn3 n3 vss 100k
cphase phase vss 1e-9
bfree vss phase i = 1e-9 * (ring_law(v(vctrl,vss)) - center)
binject vss phase i = 1e-9 * correction * i(vsense) * sin(2 * pi * (v(phase,vss) + center * time)) / (2 * pi)
bedge edge vss v = vdd * (0.5 + 0.5 * tanh(300 * sin(2 * pi * (v(phase,vss) + center * time - divider_phase) / ratio)))
Nd1_n edge_b edge vss vss nmos_rvt l=20n nfin=3
Nd1_p edge_b edge vdd vdd pmos_rvt l=20n nfin=3
Nd2_n div_pfd edge_b vss vss nmos_lvt l=20n nfin=2
Nd2_p div_pfd edge_b vdd vdd pmos_lvt l=20n nfin=2
Nd3_n div_clk edge_b vss vss nmos_lvt l=20n nfin=2
Nd3_p div_clk edge_b vdd vdd pmos_lvt l=20n nfin=2
cedge_b edge_b vss {0.15f*cap_scale}
.ends ring_phase_stand_in

* RING, DIVIDER AND RETIMER AS ONE OSCILLATOR AT THE REFERENCE RATE
* For the fallback runs of the loop bench, where no injection acts and the ring reaches the loop only
* through the retimed divider edge. An XSPICE square oscillator runs at the ring's law over the ratio
* (the model ring_divided_law, which the bench writes from the law's points); its edges are breakpoints,
* so between the edges of a cycle the solver takes large steps instead of fifty a ring period. The edge
* reaches div_pfd and div_clk through the phase model's kit-sized inverters, n1 is held at half supply
* as in the phase model, and vctrl carries the ring's gate load: three footers of 180 fins and the 8-fin
* bias replica. The oscillator's edges are temporary breakpoints, after which the step is not cut, and a
* step of tens of ps met at an edge stopped the run with a time step too small (tt), so guard oscillators
* on the same law put breakpoints 5 to 160 ps after each rising and falling edge (ring_guard_* models).
.subckt ring_divided_stand_in vctrl band0 band1 band2 band3 band4 n1 n2 n3 div_pfd div_clk vdd vss
aoscillator vctrl edge ring_divided_law
aguard_rise1 vctrl guard_rise1 ring_guard_rise1
aguard_rise2 vctrl guard_rise2 ring_guard_rise2
aguard_rise3 vctrl guard_rise3 ring_guard_rise3
aguard_rise4 vctrl guard_rise4 ring_guard_rise4
aguard_rise5 vctrl guard_rise5 ring_guard_rise5
aguard_rise6 vctrl guard_rise6 ring_guard_rise6
aguard_rise7 vctrl guard_rise7 ring_guard_rise7
aguard_rise8 vctrl guard_rise8 ring_guard_rise8
aguard_rise9 vctrl guard_rise9 ring_guard_rise9
aguard_fall1 vctrl guard_fall1 ring_guard_fall1
aguard_fall2 vctrl guard_fall2 ring_guard_fall2
aguard_fall3 vctrl guard_fall3 ring_guard_fall3
aguard_fall4 vctrl guard_fall4 ring_guard_fall4
aguard_fall5 vctrl guard_fall5 ring_guard_fall5
aguard_fall6 vctrl guard_fall6 ring_guard_fall6
aguard_fall7 vctrl guard_fall7 ring_guard_fall7
aguard_fall8 vctrl guard_fall8 ring_guard_fall8
aguard_fall9 vctrl guard_fall9 ring_guard_fall9
rguard_rise1 guard_rise1 vss 1meg
rguard_rise2 guard_rise2 vss 1meg
rguard_rise3 guard_rise3 vss 1meg
rguard_rise4 guard_rise4 vss 1meg
rguard_rise5 guard_rise5 vss 1meg
rguard_rise6 guard_rise6 vss 1meg
rguard_rise7 guard_rise7 vss 1meg
rguard_rise8 guard_rise8 vss 1meg
rguard_rise9 guard_rise9 vss 1meg
rguard_fall1 guard_fall1 vss 1meg
rguard_fall2 guard_fall2 vss 1meg
rguard_fall3 guard_fall3 vss 1meg
rguard_fall4 guard_fall4 vss 1meg
rguard_fall5 guard_fall5 vss 1meg
rguard_fall6 guard_fall6 vss 1meg
rguard_fall7 guard_fall7 vss 1meg
rguard_fall8 guard_fall8 vss 1meg
rguard_fall9 guard_fall9 vss 1meg
Nvctrl_load vss vctrl vss vss nmos_lvt l=40n nfin=548
vhold n1 vss {vdd/2}
rn2 n2 vss 100k
rn3 n3 vss 100k
Nd1_n edge_b edge vss vss nmos_rvt l=20n nfin=3
Nd1_p edge_b edge vdd vdd pmos_rvt l=20n nfin=3
Nd2_n div_pfd edge_b vss vss nmos_lvt l=20n nfin=2
Nd2_p div_pfd edge_b vdd vdd pmos_lvt l=20n nfin=2
Nd3_n div_clk edge_b vss vss nmos_lvt l=20n nfin=2
Nd3_p div_clk edge_b vdd vdd pmos_lvt l=20n nfin=2
cedge_b edge_b vss {0.15f*cap_scale}
.ends ring_divided_stand_in
