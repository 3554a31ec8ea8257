.subckt ashvel_core ref_in clk_out band0 band1 band2 band3 band4 mc0 mc1 mc2 mc3 trim0 trim1 trim2 trim3
+ pump_en inj_en bias_en pump_kick preset0 preset1 div_clk inj_seen phase_lock mon_clk vc_low vc_high vdd vss

* REFERENCE PATH
xref_buffer ref_in refbias ref_inj ref_buf vdd vss ref_buffer
xref_delay ref_buf refbias vctrl band0 band1 band2 band3 band4 ref_pfd vdd vss ref_delay
xinjector ref_inj inj_en refbias n1 inj_seen vdd vss injector

* DETECTOR, PUMP AND FILTER
xpfd ref_pfd div_pfd pump_en up upb dn dnb phase_lock flagbias vdd vss pfd
xcp_bias bias_en pbias nbias refbias flagbias vdd vss cp_bias
xcharge_pump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp vc1 vdd vss charge_pump
xloop_filter vcp vc1 vctrl vss loop_filter
xvctrl_preset preset0 preset1 vcp vc1 vdd vss vctrl_preset
xvctrl_monitor vc1 mon_clk bias_en vc_low vc_high vdd vss vctrl_monitor

* OSCILLATOR AND OUTPUT
xring_vco vctrl band0 band1 band2 band3 band4 n1 n2 n3 vdd vss ring_vco
xout_buffer n3 clk_out vdd vss out_buffer

* DIVIDER AND RETIMER
xdivider n1 mc0 mc1 mc2 mc3 div vdd vss divider
xretimer div n2 div_pfd div_clk vdd vss retimer

* WIRE LOADS BETWEEN BLOCKS
* The ring, injector and first divider nets take wire_scale as well.
cw_n1 n1 vss {1f*cap_scale*wire_scale}
cw_n2 n2 vss {1f*cap_scale*wire_scale}
cw_n3 n3 vss {1f*cap_scale*wire_scale}
cw_vctrl vctrl vss {1f*cap_scale*wire_scale}
cw_ref_inj ref_inj vss {1f*cap_scale*wire_scale}
cw_inj_seen inj_seen vss {1f*cap_scale*wire_scale}
cw_ref_buf ref_buf vss {1f*cap_scale}
cw_ref_pfd ref_pfd vss {1f*cap_scale}
cw_div div vss {1f*cap_scale}
cw_div_pfd div_pfd vss {1f*cap_scale}
cw_div_clk div_clk vss {1f*cap_scale}
cw_phase_lock phase_lock vss {1f*cap_scale}
cw_flagbias flagbias vss {1f*cap_scale}
cw_up up vss {1f*cap_scale}
cw_upb upb vss {1f*cap_scale}
cw_dn dn vss {1f*cap_scale}
cw_dnb dnb vss {1f*cap_scale}
cw_pbias pbias vss {1f*cap_scale}
cw_nbias nbias vss {1f*cap_scale}
cw_vcp vcp vss {1f*cap_scale}
cw_vc1 vc1 vss {1f*cap_scale}
cw_mon_clk mon_clk vss {1f*cap_scale}
cw_vc_low vc_low vss {1f*cap_scale}
cw_vc_high vc_high vss {1f*cap_scale}
cw_clk_out clk_out vss {1f*cap_scale}
.ends ashvel_core
