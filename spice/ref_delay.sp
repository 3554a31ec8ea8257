* Replica of the injection path from ref_inj to the detector's div input
.subckt ref_delay in out vdd vss

* PULSE GENERATOR, COPY OF THE INJECTOR
Nd1 d1 in x1 vss nmos_rvt l=20n nfin=2 $ as injector
Nx1 x1 nbias vss vss nmos_slvt l=20n nfin=20 $ as injector
Npd1 d1 in vdd vdd pmos_rvt l=20n nfin=1 $ as injector
Rtop vdd nbias {77k*res_scale}
Rbot nbias vss {23k*res_scale}
Cbias nbias vss {20f*cap_scale}
Nd2 d2 d1 vss vss nmos_rvt l=20n nfin=1 $ as injector
Npd2 d2 d1 vdd vdd pmos_rvt l=20n nfin=1 $ as injector
Nd3 d3 d2 vss vss nmos_rvt l=20n nfin=2 $ as injector
Npd3 d3 d2 vdd vdd pmos_rvt l=20n nfin=2 $ as injector
Nd4 d4 d3 vss vss nmos_rvt l=40n nfin=1 $ load of the injector's sampler chain
Npd4 d4 d3 vdd vdd pmos_rvt l=40n nfin=1 $ as injector

Npg1 gb in vdd vdd pmos_rvt l=20n nfin=1 $ as injector
Npg2 gb d3 vdd vdd pmos_rvt l=20n nfin=2 $ as injector
Npg3 gb vdd vdd vdd pmos_rvt l=20n nfin=1 $ enable input held on, as injector
Ng1 gb in s1 vss nmos_rvt l=20n nfin=3 $ as injector
Ng2 s1 d3 s2 vss nmos_rvt l=20n nfin=3 $ as injector
Ng3 s2 vdd vss vss nmos_rvt l=20n nfin=3 $ enable input held on, as injector
Ndrv1 g1 gb vss vss nmos_rvt l=20n nfin=3 $ as injector
Npdrv1 g1 gb vdd vdd pmos_rvt l=20n nfin=3 $ as injector
Ndrv2 g2 g1 vss vss nmos_rvt l=20n nfin=9 $ as injector
Npdrv2 g2 g1 vdd vdd pmos_rvt l=20n nfin=9 $ as injector
Ndrv3 gate g2 vss vss nmos_rvt l=20n nfin=27 $ as injector
Npdrv3 gate g2 vdd vdd pmos_rvt l=20n nfin=27 $ as injector

* REPLICA N1, 1/128 OF THE RING NODE
* r1 is precharged while the input is low and discharged by the pulse and a stage 1 copy, as n1 is
* when the ring is held. The keeper holds r1 low after the pulse, as n3 holds n1 in the ring.
Npre r1 x2 vdd vdd pmos_lvt l=20n nfin=1 $ precharge, off before the pulse starts
Npull r1 gate vss vss nmos_lvt l=20n nfin=1 $ nearest fin count to 1/128 of the injector pull-down
Npull_dummy vss gate vss vss nmos_lvt l=20n nfin=79 $ keeps the gate load of the 80-fin pull-down
Ns1n r1 gate f1 vss nmos_lvt l=40n nfin=8 $ 1/128 of ring stage 1
Nf1 f1 vdd vss vss nmos_lvt l=40n nfin=4 $ 1/128 of the footer pair
Nkeep r1 r2 vss vss nmos_lvt l=40n nfin=1 $ keeper, weak against the precharge
Cr1 r1 vss {0.05f*cap_scale} $ with the wire load, trimmed against the real path at tt and ss

* REPLICA STAGE 2, R1 FALLING TO R2 RISING
* The ring stage takes a sixth of the period whatever the corner, so the header of this copy is
* starved near the zero temperature coefficient point of slvt.
Ns2n r2 r1 vss vss nmos_lvt l=40n nfin=8 $ 1/128 of ring stage 2
Ns2p r2 r1 h2 vdd pmos_lvt l=40n nfin=8 $ 1/128 of ring stage 2
Nh2 h2 pbias vdd vdd pmos_slvt l=20n nfin=40 $ starved header near the zero-TC point, 72 ps in to out at tt
Rp_top vdd pbias {30k*res_scale}
Rp_bot pbias vss {70k*res_scale}
Cpbias pbias vdd {20f*cap_scale}
Cr2 r2 vss {1.35f*cap_scale} $ with the wire load, trimmed with Cr1

* RETIMER OUTPUT STAGE AND DETECTOR BUFFER, COPY OF THE RETIMER
* x2 follows the input, so qb falls on the r2 edge and is set again while the input is low.
Nx2n x2 d1 vss vss nmos_lvt l=20n nfin=2 $ drives the x2 copy
Nx2p x2 d1 vdd vdd pmos_lvt l=20n nfin=2 $ drives the x2 copy
Nrc_p3 vdd r2 vdd vdd pmos_lvt l=20n nfin=1 $ clock load of the retimer's precharge
Nrc_n3 vss r2 vss vss nmos_lvt l=20n nfin=2 $ clock load of the retimer's evaluate
Np4 qb x2 vdd vdd pmos_lvt l=20n nfin=2 $ as retimer
Nn4 qb r2 n3 vss nmos_lvt l=20n nfin=3 $ as retimer
Nn5 n3 x2 vss vss nmos_lvt l=20n nfin=3 $ as retimer
Npp out qb vdd vdd pmos_lvt l=20n nfin=2 $ as retimer detector buffer
Npn out qb vss vss nmos_lvt l=20n nfin=2 $ as retimer detector buffer
Ncp clk_dummy qb vdd vdd pmos_lvt l=20n nfin=2 $ load of the logic clock buffer
Ncn clk_dummy qb vss vss nmos_lvt l=20n nfin=2 $ load of the logic clock buffer
Cclk_dummy clk_dummy vss {2f*cap_scale}

* WIRE LOADS
Cw_d1 d1 vss {0.15f*cap_scale}
Cw_x1 x1 vss {0.15f*cap_scale}
Cw_d2 d2 vss {0.15f*cap_scale}
Cw_d3 d3 vss {0.15f*cap_scale}
Cw_d4 d4 vss {0.15f*cap_scale}
Cw_gb gb vss {0.15f*cap_scale}
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_s2 s2 vss {0.15f*cap_scale}
Cw_g1 g1 vss {0.15f*cap_scale}
Cw_g2 g2 vss {0.15f*cap_scale}
Cw_gate gate vss {0.15f*cap_scale}
Cw_f1 f1 vss {0.15f*cap_scale}
Cw_h2 h2 vss {0.15f*cap_scale}
Cw_x2 x2 vss {0.15f*cap_scale}
Cw_r1 r1 vss {0.15f*cap_scale}
Cw_r2 r2 vss {0.15f*cap_scale}
Cw_qb qb vss {0.15f*cap_scale}
Cw_n3 n3 vss {0.15f*cap_scale}
.ends ref_delay
