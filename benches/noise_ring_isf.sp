ring phase sensitivity, small charge kicks on n1, n2 and n3 of the free-running ring loaded as in the core
.include @HEADER@
.include @NETLIST@

* SUPPLIES
vsupply vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vground vss 0 0

* CONTROL INPUTS, 10 KOHM EACH
vcontrol control_source 0 @VCTRL@
rcontrol control_source vctrl 10k
vband0 band0_source 0 {vdd*(@BAND@-2*floor(@BAND@/2))}
vband1 band1_source 0 {vdd*(floor(@BAND@/2)-2*floor(@BAND@/4))}
vband2 band2_source 0 {vdd*(floor(@BAND@/4)-2*floor(@BAND@/8))}
vband3 band3_source 0 {vdd*(floor(@BAND@/8)-2*floor(@BAND@/16))}
vband4 band4_source 0 {vdd*floor(@BAND@/16)}
rband0 band0_source band0 10k
rband1 band1_source band1 10k
rband2 band2_source band2 10k
rband3 band3_source band3 10k
rband4 band4_source band4 10k
vlow low_source 0 0
vhigh high_source 0 {vdd}
rref low_source ref 10k
rinj_en low_source inj_en 10k
rrefbias low_source refbias 10k
rp1 low_source p1 10k
rp2 high_source p2 10k
rmodin1 high_source modin1 10k
rmodin2 high_source modin2 10k
rd low_source d 10k

* RING
xring vctrl band0 band1 band2 band3 band4 n1 n2 n3 vdd_ring vss ring_vco
cwire1 n1 vss {1f*cap_scale*wire_scale}
cwire2 n2 vss {1f*cap_scale*wire_scale}
cwire3 n3 vss {1f*cap_scale*wire_scale}

* LOADS ON N1
xinjector ref inj_en refbias n1 inj_seen vdd vss injector
cinj_seen inj_seen vss {1f*cap_scale}
xdivide1 n1 p1 modin1 fo1 modout1 vdd vss tspc23
cmodout1 modout1 vss {0.5f*cap_scale}
xdivide2 fo1 p2 modin2 fo2 modout2 vdd vss tspc23
cfo2 fo2 vss {0.5f*cap_scale}
cmodout2 modout2 vss {0.5f*cap_scale}

* LOAD ON N2
xretimer d n2 div_pfd div_clk vdd vss retimer
cdiv_pfd div_pfd vss {1f*cap_scale}
cdiv_clk div_clk vss {2f*cap_scale}

* LOAD ON N3
xbuffer n3 clk_out vdd vss out_buffer
cclk_out clk_out vss {20f*cap_scale}

* START-UP
ikick n1 vss pulse(0 2m 1p 2p 2p 10p 1)

* KICKS
* Each kick is a 1 ps pulse of charge into n1. The run without kicks keeps the same source at zero, so
* that both runs share their breakpoints and their edge times differ by the kicks alone.
ikicks vss n1 pwl(@KICKS@)

.options method=trap klu rshunt=1e9 cshunt=2e-16

.control
set noaskquit
tran @STEP@ @STOP@ 0 @STEP@
let reached = time[length(time)-1]
echo "end_time_reached = $&reached"
let supply = v(vdd)[0]
echo "supply = $&supply"
set wr_singlescale
set wr_vecnames
let ring_current = -i(vring)
wrdata @WAVES@ n1 n2 n3 ring_current
.endc
.end
