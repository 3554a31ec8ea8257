* Three-stage starved inverter ring with a binary bank of switched gate capacitance on each node
.subckt ring_vco vctrl band0 band1 band2 band3 band4 n1 n2 n3 vdd vss

* HEADER BIAS REPLICA
* The footers see vctrl directly. The headers get pbias from this replica, so that both edges slow together.
Nrep_n pbias vctrl vss vss nmos_lvt l=40n nfin=8 $ 1/22 of a footer, 90 uA at vctrl 0.45 V (lvt l40 table)
Nrep_p pbias pbias vdd vdd pmos_lvt l=40n nfin=8 $ diode, equal to Nrep_n
Npbias_cap vdd pbias vdd vdd pmos_lvt l=40n nfin=64 $ 4 fF of gate (pmos lvt l40 table) holds pbias against the header gates' coupling
Cw_pbias pbias vss {0.15f*cap_scale*wire_scale}

* STAGE 1, n3 to n1
Nfoot1 foot1 vctrl vss vss nmos_lvt l=40n nfin=180 $ tuning footer, sets f(0.45 V)/f(0.20 V) near 1.19
Nfoot_on1 foot1 vdd vss vss nmos_lvt l=40n nfin=280 $ always-on bypass, keeps the starving light
Nhead1 head1 pbias vdd vdd pmos_lvt l=40n nfin=180 $ tuning header, same as Nfoot1
Nhead_on1 head1 vss vdd vdd pmos_lvt l=40n nfin=280 $ always-on bypass, same as Nfoot_on1
Ninv_n1 n1 n3 foot1 vss nmos_lvt l=40n nfin=1024 $ 3.5 mW ring, and its own gate load puts band 0 near 12 GHz (inverter table, 163 aF a fin pair)
Ninv_p1 n1 n3 head1 vdd pmos_lvt l=40n nfin=1024 $ equal to the n side (inverter table)
Cw_foot1 foot1 vss {0.15f*cap_scale*wire_scale}
Cw_head1 head1 vss {0.15f*cap_scale*wire_scale}

* STAGE 2, n1 to n2
Nfoot2 foot2 vctrl vss vss nmos_lvt l=40n nfin=180 $ as stage 1
Nfoot_on2 foot2 vdd vss vss nmos_lvt l=40n nfin=280 $ as stage 1
Nhead2 head2 pbias vdd vdd pmos_lvt l=40n nfin=180 $ as stage 1
Nhead_on2 head2 vss vdd vdd pmos_lvt l=40n nfin=280 $ as stage 1
Ninv_n2 n2 n1 foot2 vss nmos_lvt l=40n nfin=1024 $ as stage 1
Ninv_p2 n2 n1 head2 vdd pmos_lvt l=40n nfin=1024 $ as stage 1
Cw_foot2 foot2 vss {0.15f*cap_scale*wire_scale}
Cw_head2 head2 vss {0.15f*cap_scale*wire_scale}

* STAGE 3, n2 to n3
Nfoot3 foot3 vctrl vss vss nmos_lvt l=40n nfin=180 $ as stage 1
Nfoot_on3 foot3 vdd vss vss nmos_lvt l=40n nfin=280 $ as stage 1
Nhead3 head3 pbias vdd vdd pmos_lvt l=40n nfin=180 $ as stage 1
Nhead_on3 head3 vss vdd vdd pmos_lvt l=40n nfin=280 $ as stage 1
Ninv_n3 n3 n2 foot3 vss nmos_lvt l=40n nfin=1024 $ as stage 1
Ninv_p3 n3 n2 head3 vdd pmos_lvt l=40n nfin=1024 $ as stage 1
Cw_foot3 foot3 vss {0.15f*cap_scale*wire_scale}
Cw_head3 head3 vss {0.15f*cap_scale*wire_scale}

* BAND BANK
* A unit is an nmos whose gate sits on the ring node, with source and drain tied to a node that a series
* nmos grounds when the bit is 1. With the switch open that node floats and follows the gate, so the
* unit leaves little more than the switch's drain capacitance behind.
Ncap1_0 cap1_0 n1 cap1_0 vss nmos_lvt l=40n nfin=290 $ unit, 7.5% top step at mid vctrl, about 50 aF a fin over the swing (lvt l40 table)
Nsw1_0 cap1_0 band0 vss vss nmos_lvt l=20n nfin=41 $ 1/7 of the unit, 150 ohm keeps the unit's RC near 2 ps
Ncap1_1 cap1_1 n1 cap1_1 vss nmos_lvt l=40n nfin=580 $ weight 2
Nsw1_1 cap1_1 band1 vss vss nmos_lvt l=20n nfin=82 $ weight 2
Ncap1_2 cap1_2 n1 cap1_2 vss nmos_lvt l=40n nfin=1160 $ weight 4
Nsw1_2 cap1_2 band2 vss vss nmos_lvt l=20n nfin=164 $ weight 4
Ncap1_3 cap1_3 n1 cap1_3 vss nmos_lvt l=40n nfin=2320 $ weight 8
Nsw1_3 cap1_3 band3 vss vss nmos_lvt l=20n nfin=328 $ weight 8
Ncap1_4 cap1_4 n1 cap1_4 vss nmos_lvt l=40n nfin=4640 $ weight 16
Nsw1_4 cap1_4 band4 vss vss nmos_lvt l=20n nfin=656 $ weight 16

Ncap2_0 cap2_0 n2 cap2_0 vss nmos_lvt l=40n nfin=290 $ as on n1
Nsw2_0 cap2_0 band0 vss vss nmos_lvt l=20n nfin=41 $ as on n1
Ncap2_1 cap2_1 n2 cap2_1 vss nmos_lvt l=40n nfin=580 $ as on n1
Nsw2_1 cap2_1 band1 vss vss nmos_lvt l=20n nfin=82 $ as on n1
Ncap2_2 cap2_2 n2 cap2_2 vss nmos_lvt l=40n nfin=1160 $ as on n1
Nsw2_2 cap2_2 band2 vss vss nmos_lvt l=20n nfin=164 $ as on n1
Ncap2_3 cap2_3 n2 cap2_3 vss nmos_lvt l=40n nfin=2320 $ as on n1
Nsw2_3 cap2_3 band3 vss vss nmos_lvt l=20n nfin=328 $ as on n1
Ncap2_4 cap2_4 n2 cap2_4 vss nmos_lvt l=40n nfin=4640 $ as on n1
Nsw2_4 cap2_4 band4 vss vss nmos_lvt l=20n nfin=656 $ as on n1

Ncap3_0 cap3_0 n3 cap3_0 vss nmos_lvt l=40n nfin=290 $ as on n1
Nsw3_0 cap3_0 band0 vss vss nmos_lvt l=20n nfin=41 $ as on n1
Ncap3_1 cap3_1 n3 cap3_1 vss nmos_lvt l=40n nfin=580 $ as on n1
Nsw3_1 cap3_1 band1 vss vss nmos_lvt l=20n nfin=82 $ as on n1
Ncap3_2 cap3_2 n3 cap3_2 vss nmos_lvt l=40n nfin=1160 $ as on n1
Nsw3_2 cap3_2 band2 vss vss nmos_lvt l=20n nfin=164 $ as on n1
Ncap3_3 cap3_3 n3 cap3_3 vss nmos_lvt l=40n nfin=2320 $ as on n1
Nsw3_3 cap3_3 band3 vss vss nmos_lvt l=20n nfin=328 $ as on n1
Ncap3_4 cap3_4 n3 cap3_4 vss nmos_lvt l=40n nfin=4640 $ as on n1
Nsw3_4 cap3_4 band4 vss vss nmos_lvt l=20n nfin=656 $ as on n1

* WIRE LOADS, BANK
Cw_cap1_0 cap1_0 vss {0.15f*cap_scale*wire_scale}
Cw_cap1_1 cap1_1 vss {0.15f*cap_scale*wire_scale}
Cw_cap1_2 cap1_2 vss {0.15f*cap_scale*wire_scale}
Cw_cap1_3 cap1_3 vss {0.15f*cap_scale*wire_scale}
Cw_cap1_4 cap1_4 vss {0.15f*cap_scale*wire_scale}
Cw_cap2_0 cap2_0 vss {0.15f*cap_scale*wire_scale}
Cw_cap2_1 cap2_1 vss {0.15f*cap_scale*wire_scale}
Cw_cap2_2 cap2_2 vss {0.15f*cap_scale*wire_scale}
Cw_cap2_3 cap2_3 vss {0.15f*cap_scale*wire_scale}
Cw_cap2_4 cap2_4 vss {0.15f*cap_scale*wire_scale}
Cw_cap3_0 cap3_0 vss {0.15f*cap_scale*wire_scale}
Cw_cap3_1 cap3_1 vss {0.15f*cap_scale*wire_scale}
Cw_cap3_2 cap3_2 vss {0.15f*cap_scale*wire_scale}
Cw_cap3_3 cap3_3 vss {0.15f*cap_scale*wire_scale}
Cw_cap3_4 cap3_4 vss {0.15f*cap_scale*wire_scale}
.ends ring_vco
