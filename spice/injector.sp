* Injection pulse generator on ring node n1, with a lock sampler on the same node
.subckt injector ref inj_en refbias ring inj_seen vdd vss

* PULSE DELAY CHAIN
* The falling edge of d1 sets the pulse width. Its source mirrors cp_bias, so the width follows
* Vgs/R rather than the corner's threshold.
Nd1 d1 ref x1 vss nmos_lvt l=20n nfin=4 $ switch, wider than the source below
Nx1 x1 refbias vss vss nmos_slvt l=20n nfin=26 $ 6.5 times the rail, pulse 20.7 to 33 ps over corners and crossings (injector bench)
Npd1 d1 ref vdd vdd pmos_rvt l=20n nfin=1 $ restores d1 while ref is low
Cw_d1 d1 vss {0.15f*cap_scale*wire_scale}
Cw_x1 x1 vss {0.15f*cap_scale*wire_scale}
Nd2 d2 d1 vss vss nmos_rvt l=20n nfin=6 $ low threshold, so d1 falls further at high vdd and the width spreads 1.6 times, not 1.85
Npd2 d2 d1 vdd vdd pmos_rvt l=20n nfin=1 $ d2 rises through this 1 fin inside the pulse delay, which the width above was measured with
Cw_d2 d2 vss {0.15f*cap_scale*wire_scale}
Nd3 d3 d2 vss vss nmos_lvt l=20n nfin=2 $ drives the nand and the sampler chain, FO3
Npd3 d3 d2 vdd vdd pmos_lvt l=20n nfin=2 $ equal to the n side
Cw_d3 d3 vss {0.15f*cap_scale*wire_scale}

* PULSE GATE
* nand3 of ref, delayed ref inverted and inj_en; ref sits next to the output so the pulse starts fast
Npg1 gb ref vdd vdd pmos_lvt l=20n nfin=1 $ pull-up only restores gb, 1 fin (rvt l20 table)
Npg2 gb d3 vdd vdd pmos_lvt l=20n nfin=2 $ ends the pulse, 2 fins for a fast end
Npg3 gb inj_en vdd vdd pmos_lvt l=20n nfin=1 $ holds gb high while injection is off
Ng1 gb ref s1 vss nmos_lvt l=20n nfin=3 $ three-high stack, 3 fins each to match a 1-fin inverter
Ng2 s1 d3 s2 vss nmos_lvt l=20n nfin=3 $ stack
Ng3 s2 inj_en vss vss nmos_lvt l=20n nfin=3 $ stack, static input at the bottom
Cw_gb gb vss {0.15f*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15f*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15f*cap_scale*wire_scale}
Ndrv1 g1 gb vss vss nmos_lvt l=20n nfin=3 $ taper to the pull-down gate, FO3 steps
Npdrv1 g1 gb vdd vdd pmos_lvt l=20n nfin=3 $ taper
Cw_g1 g1 vss {0.15f*cap_scale*wire_scale}
Ndrv2 g2 g1 vss vss nmos_lvt l=20n nfin=9 $ taper
Npdrv2 g2 g1 vdd vdd pmos_lvt l=20n nfin=9 $ taper
Cw_g2 g2 vss {0.15f*cap_scale*wire_scale}
Ndrv3 gate g2 vss vss nmos_lvt l=20n nfin=27 $ ends the pulse
Npdrv3 gate g2 vdd vdd pmos_lvt l=20n nfin=27 $ turns the pull-down on
Cw_gate gate vss {0.15f*cap_scale*wire_scale}

* PULL-DOWN ON N1
Npull ring gate vss vss nmos_lvt l=20n nfin=100 $ beta 0.32 to 0.39 near 6 GHz over corners and crossings (injector bench)

* SAMPLER CLOCK
Nd4 d4 d3 vss vss nmos_rvt l=40n nfin=1 $ chain continued to about 40 ps past the injection instant
Npd4 d4 d3 vdd vdd pmos_rvt l=40n nfin=1 $ chain stage
Cw_d4 d4 vss {0.15f*cap_scale*wire_scale}
Nd5 d5 d4 vss vss nmos_rvt l=40n nfin=1 $ chain stage
Npd5 d5 d4 vdd vdd pmos_rvt l=40n nfin=1 $ chain stage
Cw_d5 d5 vss {0.15f*cap_scale*wire_scale}
Nd6 d6 d5 vss vss nmos_rvt l=40n nfin=1 $ chain stage
Npd6 d6 d5 vdd vdd pmos_rvt l=40n nfin=1 $ chain stage
Cw_d6 d6 vss {0.15f*cap_scale*wire_scale}
Nd7 d7 d6 vss vss nmos_rvt l=40n nfin=1 $ chain stage
Npd7 d7 d6 vdd vdd pmos_rvt l=40n nfin=1 $ chain stage
Cw_d7 d7 vss {0.15f*cap_scale*wire_scale}
Nck ck d7 vss vss nmos_rvt l=20n nfin=1 $ sampler clock, FO4 into the four gates (inverter table)
Npck ck d7 vdd vdd pmos_rvt l=20n nfin=1 $ sampler clock
Cw_ck ck vss {0.15f*cap_scale*wire_scale}
Nckb ckb ck vss vss nmos_rvt l=20n nfin=1 $ complementary clock
Npckb ckb ck vdd vdd pmos_rvt l=20n nfin=1 $ complementary clock
Cw_ckb ckb vss {0.15f*cap_scale*wire_scale}

* SAMPLER
* n1 enters through a 1-fin inverter so that the ring sees about 0.1 fF
Nsi sd ring vss vss nmos_rvt l=20n nfin=1 $ smallest load on n1 (108 aF, inverter table)
Npsi sd ring vdd vdd pmos_rvt l=20n nfin=1 $ smallest load on n1
Cw_sd sd vss {0.15f*cap_scale*wire_scale}
Nm1 sd ckb m1 vss nmos_rvt l=20n nfin=1 $ master gate, conducts while ck is low
Npm1 sd ck m1 vdd pmos_rvt l=20n nfin=1 $ master gate
Cw_m1 m1 vss {0.15f*cap_scale*wire_scale}
Nm2 m2 m1 vss vss nmos_rvt l=20n nfin=1 $ master latch
Npm2 m2 m1 vdd vdd pmos_rvt l=20n nfin=1 $ master latch
Cw_m2 m2 vss {0.15f*cap_scale*wire_scale}
Nmf mf m2 vss vss nmos_rvt l=20n nfin=1 $ master keeper
Npmf mf m2 vdd vdd pmos_rvt l=20n nfin=1 $ master keeper
Cw_mf mf vss {0.15f*cap_scale*wire_scale}
Nmg mf ck m1 vss nmos_rvt l=20n nfin=1 $ keeper gate, conducts while ck is high
Npmg mf ckb m1 vdd pmos_rvt l=20n nfin=1 $ keeper gate
Nl1 m2 ck s1l vss nmos_rvt l=20n nfin=1 $ slave gate, conducts while ck is high
Npl1 m2 ckb s1l vdd pmos_rvt l=20n nfin=1 $ slave gate
Cw_s1l s1l vss {0.15f*cap_scale*wire_scale}
Nl2 s2l s1l vss vss nmos_rvt l=20n nfin=1 $ slave latch
Npl2 s2l s1l vdd vdd pmos_rvt l=20n nfin=1 $ slave latch
Cw_s2l s2l vss {0.15f*cap_scale*wire_scale}
Nlf lf s2l vss vss nmos_rvt l=20n nfin=1 $ slave keeper
Nplf lf s2l vdd vdd pmos_rvt l=20n nfin=1 $ slave keeper
Cw_lf lf vss {0.15f*cap_scale*wire_scale}
Nlg lf ckb s1l vss nmos_rvt l=20n nfin=1 $ keeper gate, conducts while ck is low
Nplg lf ck s1l vdd pmos_rvt l=20n nfin=1 $ keeper gate
Nout inj_seen s2l vss vss nmos_rvt l=20n nfin=2 $ drives the 1 fF line to the logic
Npout inj_seen s2l vdd vdd pmos_rvt l=20n nfin=2 $ drives the 1 fF line to the logic

.ends injector
