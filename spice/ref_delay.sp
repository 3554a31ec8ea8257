* Replica of the injection path from ref_inj to the detector's div input
.subckt ref_delay in refbias vctrl band0 band1 band2 band3 band4 out vdd vss

* PULSE GENERATOR, COPY OF THE INJECTOR
Nd1 d1 in x1 vss nmos_lvt l=20n nfin=4 $ as injector
Nx1 x1 refbias vss vss nmos_slvt l=20n nfin=26 $ as injector
Npd1 d1 in vdd vdd pmos_rvt l=20n nfin=1 $ as injector
Nd2 d2 d1 vss vss nmos_rvt l=20n nfin=6 $ as injector
Npd2 d2 d1 vdd vdd pmos_rvt l=20n nfin=1 $ as injector
Nd3 d3 d2 vss vss nmos_lvt l=20n nfin=2 $ as injector
Npd3 d3 d2 vdd vdd pmos_lvt l=20n nfin=2 $ as injector
Nd4 d4 d3 vss vss nmos_rvt l=40n nfin=1 $ load of the injector's sampler chain
Npd4 d4 d3 vdd vdd pmos_rvt l=40n nfin=1 $ as injector

Npg1 gb in vdd vdd pmos_lvt l=20n nfin=1 $ as injector
Npg2 gb d3 vdd vdd pmos_lvt l=20n nfin=2 $ as injector
Npg3 gb vdd vdd vdd pmos_lvt l=20n nfin=1 $ enable input held on, as injector
Ng1 gb in s1 vss nmos_lvt l=20n nfin=3 $ as injector
Ng2 s1 d3 s2 vss nmos_lvt l=20n nfin=3 $ as injector
Ng3 s2 vdd vss vss nmos_lvt l=20n nfin=3 $ enable input held on, as injector
Ndrv1 g1 gb vss vss nmos_lvt l=20n nfin=3 $ as injector
Npdrv1 g1 gb vdd vdd pmos_lvt l=20n nfin=3 $ as injector
Ndrv2 g2 g1 vss vss nmos_lvt l=20n nfin=9 $ as injector
Npdrv2 g2 g1 vdd vdd pmos_lvt l=20n nfin=9 $ as injector
Ndrv3 gate g2 vss vss nmos_lvt l=20n nfin=27 $ as injector
Npdrv3 gate g2 vdd vdd pmos_lvt l=20n nfin=27 $ as injector
Ngate_dummy gd gate gd vss nmos_lvt l=20n nfin=24 $ with the pull-down below, the injector's 100 fins of gate load
Ngd gd vdd vss vss nmos_lvt l=20n nfin=1 $ holds the dummy's channel at ground

* HELD GATE
* The same gate and taper without the delayed input, so hold rises with gate and stays high until the
* input falls. It drives the stage 1 copy, which in the ring keeps pulling n1 after the pulse ends.
Nhg1 hb in vdd vdd pmos_lvt l=20n nfin=1 $ as the pulse gate
Nhg2 hb vdd vdd vdd pmos_lvt l=20n nfin=2 $ delayed input held high, as the pulse gate
Nhg3 hb vdd vdd vdd pmos_lvt l=20n nfin=1 $ enable input held on
Nhn1 hb in hs1 vss nmos_lvt l=20n nfin=3 $ as the pulse gate
Nhn2 hs1 vdd hs2 vss nmos_lvt l=20n nfin=3 $ delayed input held on
Nhn3 hs2 vdd vss vss nmos_lvt l=20n nfin=3 $ enable input held on
Nhdrv1 h1 hb vss vss nmos_lvt l=20n nfin=3 $ as the pulse taper
Nphdrv1 h1 hb vdd vdd pmos_lvt l=20n nfin=3 $ as the pulse taper
Nhdrv2 h2b h1 vss vss nmos_lvt l=20n nfin=9 $ as the pulse taper
Nphdrv2 h2b h1 vdd vdd pmos_lvt l=20n nfin=9 $ as the pulse taper
Nhdrv3 hold h2b vss vss nmos_lvt l=20n nfin=27 $ as the pulse taper
Nphdrv3 hold h2b vdd vdd pmos_lvt l=20n nfin=27 $ as the pulse taper
Nhold_dummy hd hold hd vss nmos_lvt l=20n nfin=76 $ with stage 1 below, about the injector's gate load
Nhd hd vdd vss vss nmos_lvt l=20n nfin=1 $ holds the dummy's channel at ground

* REPLICA N1, 1/32 OF THE RING NODE
* r1 is precharged while the input is low and pulled by the pulse and by a stage 1 copy that the held
* gate turns on. At e = 0 the ring's own edge has started before the pulse, so the replica's pull-down
* is stronger than 1/32 of the injector's.
Npre r1 in vdd vdd pmos_lvt l=20n nfin=4 $ precharge, off once the input rises
Npull r1 gate vss vss nmos_lvt l=20n nfin=76 $ pulse pull-down, with Ns3 sets m near zero at tt, N = 24
Ns1n r1 hold f1 vss nmos_lvt l=40n nfin=32 $ stage 1 copy, 1/32 of the ring's
Ns1p r1 vdd vdd vdd pmos_lvt l=40n nfin=32 $ drain of stage 1's pmos, off as in the ring
Nf1 f1 vctrl vss vss nmos_lvt l=40n nfin=6 $ 1/32 of the tuning footer
Nf1_on f1 vdd vss vss nmos_lvt l=40n nfin=9 $ 1/32 of the always-on bypass
Nkeep r1 r2 vss vss nmos_lvt l=40n nfin=2 $ keeper, weak against the precharge

* REPLICA STAGE 2, R1 FALLING TO R2 RISING
* A 1/32 copy of ring stage 2 with its footer, header and band bank, so that the replica takes the
* ring's own stage delay at every vctrl, band and corner.
Ns2n r2 r1 f2 vss nmos_lvt l=40n nfin=32 $ 1/32 of ring stage 2
Ns2p r2 r1 h2 vdd pmos_lvt l=40n nfin=32 $ 1/32 of ring stage 2
Nf2 f2 vctrl vss vss nmos_lvt l=40n nfin=6 $ 1/32 of the tuning footer
Nf2_on f2 vdd vss vss nmos_lvt l=40n nfin=9 $ 1/32 of the always-on bypass
Nh2 h2 hbias vdd vdd pmos_lvt l=40n nfin=6 $ 1/32 of the tuning header
Nh2_on h2 vss vdd vdd pmos_lvt l=40n nfin=9 $ 1/32 of the always-on bypass
Nhrep_n hbias vctrl vss vss nmos_lvt l=40n nfin=1 $ header bias as in the ring, at 1/8 of its replica
Nhrep_p hbias hbias vdd vdd pmos_lvt l=40n nfin=1 $ diode, equal to Nhrep_n
Nhbias_cap vdd hbias vdd vdd pmos_lvt l=40n nfin=8 $ gate cap, the ring's ratio to its diode
Ns3n s3 r2 vss vss nmos_lvt l=40n nfin=11 $ stage 3 input less the retimer copy's clock load, trimmed with Npull
Ns3p s3 r2 vdd vdd pmos_lvt l=40n nfin=11 $ as Ns3n

* BAND BANKS, 1/32 OF THE RING'S
Nc1_0 c1_0 r1 c1_0 vss nmos_lvt l=40n nfin=9 $ 290/32
Nsw1_0 c1_0 band0 vss vss nmos_lvt l=20n nfin=1 $ 41/32
Nc1_1 c1_1 r1 c1_1 vss nmos_lvt l=40n nfin=18 $ 580/32
Nsw1_1 c1_1 band1 vss vss nmos_lvt l=20n nfin=3 $ 82/32
Nc1_2 c1_2 r1 c1_2 vss nmos_lvt l=40n nfin=36 $ 1160/32
Nsw1_2 c1_2 band2 vss vss nmos_lvt l=20n nfin=5 $ 164/32
Nc1_3 c1_3 r1 c1_3 vss nmos_lvt l=40n nfin=73 $ 2320/32
Nsw1_3 c1_3 band3 vss vss nmos_lvt l=20n nfin=10 $ 328/32
Nc1_4 c1_4 r1 c1_4 vss nmos_lvt l=40n nfin=145 $ 4640/32
Nsw1_4 c1_4 band4 vss vss nmos_lvt l=20n nfin=20 $ 656/32
Nc2_0 c2_0 r2 c2_0 vss nmos_lvt l=40n nfin=9 $ as on r1
Nsw2_0 c2_0 band0 vss vss nmos_lvt l=20n nfin=1 $ as on r1
Nc2_1 c2_1 r2 c2_1 vss nmos_lvt l=40n nfin=18 $ as on r1
Nsw2_1 c2_1 band1 vss vss nmos_lvt l=20n nfin=3 $ as on r1
Nc2_2 c2_2 r2 c2_2 vss nmos_lvt l=40n nfin=36 $ as on r1
Nsw2_2 c2_2 band2 vss vss nmos_lvt l=20n nfin=5 $ as on r1
Nc2_3 c2_3 r2 c2_3 vss nmos_lvt l=40n nfin=73 $ as on r1
Nsw2_3 c2_3 band3 vss vss nmos_lvt l=20n nfin=10 $ as on r1
Nc2_4 c2_4 r2 c2_4 vss nmos_lvt l=40n nfin=145 $ as on r1
Nsw2_4 c2_4 band4 vss vss nmos_lvt l=20n nfin=20 $ as on r1

* RETIMER OUTPUT STAGE AND DETECTOR BUFFER, COPY OF THE RETIMER
* x2 follows the input, so qb falls on the r2 edge and is set again while the input is low.
Nx2n x2 d1 vss vss nmos_lvt l=20n nfin=2 $ drives the x2 copy
Nx2p x2 d1 vdd vdd pmos_lvt l=20n nfin=2 $ drives the x2 copy
Nrc_p3 rc_p3 r2 vdd vdd pmos_lvt l=20n nfin=1 $ clock load of the retimer's precharge
Nrc_n3 rc_n3 r2 vss vss nmos_lvt l=20n nfin=2 $ clock load of the retimer's evaluate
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
Cw_gd gd vss {0.15f*cap_scale}
Cw_hb hb vss {0.15f*cap_scale}
Cw_hs1 hs1 vss {0.15f*cap_scale}
Cw_hs2 hs2 vss {0.15f*cap_scale}
Cw_h1 h1 vss {0.15f*cap_scale}
Cw_h2b h2b vss {0.15f*cap_scale}
Cw_hold hold vss {0.15f*cap_scale}
Cw_hd hd vss {0.15f*cap_scale}
Cw_f1 f1 vss {0.15f*cap_scale}
Cw_f2 f2 vss {0.15f*cap_scale}
Cw_h2 h2 vss {0.15f*cap_scale}
Cw_hbias hbias vss {0.15f*cap_scale}
Cw_s3 s3 vss {0.15f*cap_scale}
Cw_x2 x2 vss {0.15f*cap_scale}
Cw_r1 r1 vss {0.15f*cap_scale}
Cw_r2 r2 vss {0.15f*cap_scale}
Cw_rc_p3 rc_p3 vss {0.15f*cap_scale}
Cw_rc_n3 rc_n3 vss {0.15f*cap_scale}
Cw_qb qb vss {0.15f*cap_scale}
Cw_n3 n3 vss {0.15f*cap_scale}
Cw_c1_0 c1_0 vss {0.15f*cap_scale}
Cw_c1_1 c1_1 vss {0.15f*cap_scale}
Cw_c1_2 c1_2 vss {0.15f*cap_scale}
Cw_c1_3 c1_3 vss {0.15f*cap_scale}
Cw_c1_4 c1_4 vss {0.15f*cap_scale}
Cw_c2_0 c2_0 vss {0.15f*cap_scale}
Cw_c2_1 c2_1 vss {0.15f*cap_scale}
Cw_c2_2 c2_2 vss {0.15f*cap_scale}
Cw_c2_3 c2_3 vss {0.15f*cap_scale}
Cw_c2_4 c2_4 vss {0.15f*cap_scale}
.ends ref_delay
