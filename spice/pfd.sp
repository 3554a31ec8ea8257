.subckt pfd ref div pump_en up upb dn dnb vdd vss

* REF SIDE
* arm node, precharged while ref is low, cleared by rst
Nrpa1 ra_p rst vdd vdd pmos_lvt l=20n nfin=3 $ series precharge, recovers ra well within the low half of ref
Nrpa ra ref ra_p vdd pmos_lvt l=20n nfin=3 $ matches the series pmos above
Nrna ra rst vss vss nmos_lvt l=20n nfin=4 $ clears ra in about 3 ps against the keeper (inverter table)
Nrka_i rak ra vdd vdd pmos_rvt l=40n nfin=1 $ keeper sense inverter, minimum
Nrka_in rak ra vss vss nmos_rvt l=40n nfin=1 $ keeper sense inverter, minimum
Nrka ra rak vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper, rvt l40 so rst wins easily
* evaluate node, falls on the rising edge of ref when armed
Nrpb rb ra vdd vdd pmos_lvt l=20n nfin=4 $ restores rb on reset
Nrnb1 rb ref rb_n vss nmos_lvt l=20n nfin=4 $ stack of two, 4 fins to keep the edge near one FO1 delay
Nrnb2 rb_n ra vss vss nmos_lvt l=20n nfin=4 $ stack of two
Nrkb rb up_inner vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper holds rb high while ref is low
* outputs
* Each pair of pump switches (upb and up, dn and dnb) must change over together. An inverter cannot
* give both senses at one depth, so one path of a pair is a pass gate and the other an inverter of
* equal delay, and every switch gate then has the same output inverter.
Nrup_p up_inner rb vdd vdd pmos_lvt l=20n nfin=4 $ drives the split stage and the keeper
Nrup_n up_inner rb vss vss nmos_lvt l=20n nfin=4 $ drives the split stage and the keeper
Nrus_p up_pass vss up_inner vdd pmos_lvt l=20n nfin=1 $ pass gate, one fin for the delay of the split inverter
Nrus_n up_pass vdd up_inner vss nmos_lvt l=20n nfin=1 $ pass gate
Nrui_p up_split up_inner vdd vdd pmos_lvt l=20n nfin=2 $ split inverter, FO2 into the output inverter
Nrui_n up_split up_inner vss vss nmos_lvt l=20n nfin=2 $ split inverter
Nrub_p upb up_pass vdd vdd pmos_lvt l=20n nfin=4 $ up out switches, FO4 into 15 fins and 1 fF of wire (inverter table)
Nrub_n upb up_pass vss vss nmos_lvt l=20n nfin=4 $ up out switches
Nruo_p up up_split vdd vdd pmos_lvt l=20n nfin=4 $ up dump switches, as the upb driver
Nruo_n up up_split vss vss nmos_lvt l=20n nfin=4 $ up dump switches

* DIV SIDE
Ndpa1 da_p rst vdd vdd pmos_lvt l=20n nfin=3 $ as the ref side
Ndpa da div da_p vdd pmos_lvt l=20n nfin=3 $ as the ref side
Ndna da rst vss vss nmos_lvt l=20n nfin=4 $ as the ref side
Ndka_i dak da vdd vdd pmos_rvt l=40n nfin=1 $ as the ref side
Ndka_in dak da vss vss nmos_rvt l=40n nfin=1 $ as the ref side
Ndka da dak vdd vdd pmos_rvt l=40n nfin=1 $ as the ref side
Ndpb db da vdd vdd pmos_lvt l=20n nfin=4 $ as the ref side
Ndnb1 db div db_n vss nmos_lvt l=20n nfin=4 $ as the ref side
Ndnb2 db_n da vss vss nmos_lvt l=20n nfin=4 $ as the ref side
Ndkb db dn_inner vdd vdd pmos_rvt l=40n nfin=1 $ as the ref side
Ndn_p dn_inner db vdd vdd pmos_lvt l=20n nfin=4 $ as the ref side
Ndn_n dn_inner db vss vss nmos_lvt l=20n nfin=4 $ as the ref side
Ndns_p dn_pass vss dn_inner vdd pmos_lvt l=20n nfin=1 $ as the ref side
Ndns_n dn_pass vdd dn_inner vss nmos_lvt l=20n nfin=1 $ as the ref side
Ndni_p dn_split dn_inner vdd vdd pmos_lvt l=20n nfin=2 $ as the ref side
Ndni_n dn_split dn_inner vss vss nmos_lvt l=20n nfin=2 $ as the ref side
Ndnb_p dnb dn_pass vdd vdd pmos_lvt l=20n nfin=4 $ down dump switches, as the upb driver
Ndnb_n dnb dn_pass vss vss nmos_lvt l=20n nfin=4 $ down dump switches
Ndno_p dn dn_split vdd vdd pmos_lvt l=20n nfin=4 $ down out switches, as the upb driver
Ndno_n dn dn_split vss vss nmos_lvt l=20n nfin=4 $ down out switches

* RESET PATH
* pump_en low holds both sides in reset, so that the first edge after enabling the pump is a fresh one.
* The loop takes rb and db, not up and dn, so that the output load stays out of the pulse width.
* Eight slvt stages of 4 fins set rst to 26 to 44 ps over the corners. Fewer stages or smaller fins
* widen the ss to ff spread past the 25 to 45 ps window, because the wire load scales with cap_scale.
Nrs_p1 rs_p rb vdd vdd pmos_slvt l=20n nfin=4 $ nor of rb and db, stacked pmos
Nrs_p2 both db rs_p vdd pmos_slvt l=20n nfin=4 $ nor of rb and db, stacked pmos
Nrs_n1 both rb vss vss nmos_slvt l=20n nfin=3 $ nor of rb and db, 3 fins centre rst in its window
Nrs_n2 both db vss vss nmos_slvt l=20n nfin=3 $ nor of rb and db
Nd1_p dl1 both vdd vdd pmos_slvt l=20n nfin=4 $ delay stage, slvt l20 for the smallest spread over corners (inverter tables)
Nd1_n dl1 both vss vss nmos_slvt l=20n nfin=4 $ delay stage
Nd2_p dl2 dl1 vdd vdd pmos_slvt l=20n nfin=4 $ delay stage, about 2.5 ps
Nd2_n dl2 dl1 vss vss nmos_slvt l=20n nfin=4 $ delay stage
Nd3_p dl3 dl2 vdd vdd pmos_slvt l=20n nfin=4 $ delay stage, about 2.5 ps
Nd3_n dl3 dl2 vss vss nmos_slvt l=20n nfin=4 $ delay stage
Nd4_p dl4 dl3 vdd vdd pmos_slvt l=20n nfin=4 $ delay stage, about 2.5 ps
Nd4_n dl4 dl3 vss vss nmos_slvt l=20n nfin=4 $ delay stage
Nd5_p dl5 dl4 vdd vdd pmos_slvt l=20n nfin=4 $ delay stage, about 2.5 ps
Nd5_n dl5 dl4 vss vss nmos_slvt l=20n nfin=4 $ delay stage
Nd6_p dl6 dl5 vdd vdd pmos_slvt l=20n nfin=4 $ delay stage, about 2.5 ps
Nd6_n dl6 dl5 vss vss nmos_slvt l=20n nfin=4 $ delay stage
Nd7_p dl7 dl6 vdd vdd pmos_slvt l=20n nfin=4 $ delay stage, about 2.5 ps
Nd7_n dl7 dl6 vss vss nmos_slvt l=20n nfin=4 $ delay stage
Nd8_p rst dl7 vdd vdd pmos_slvt l=20n nfin=4 $ drives the four reset gates of 3 and 4 fins
Nd8_n rst dl7 rst_n vss nmos_slvt l=20n nfin=8 $ nand with pump_en, stack of two as fast as the pmos
Nd8_e rst_n pump_en vss vss nmos_slvt l=20n nfin=8 $ in series with Nd8_n
Nd8_pe rst pump_en vdd vdd pmos_slvt l=20n nfin=4 $ holds reset while the pump is off

* WIRE LOAD
Cw1 ra_p vss {0.15f*cap_scale}
Cw2 ra vss {0.15f*cap_scale}
Cw3 rak vss {0.15f*cap_scale}
Cw4 rb vss {0.15f*cap_scale}
Cw5 rb_n vss {0.15f*cap_scale}
Cw6 da_p vss {0.15f*cap_scale}
Cw7 da vss {0.15f*cap_scale}
Cw8 dak vss {0.15f*cap_scale}
Cw9 db vss {0.15f*cap_scale}
Cw10 db_n vss {0.15f*cap_scale}
Cw11 both vss {0.15f*cap_scale}
Cw12 rs_p vss {0.15f*cap_scale}
Cw13 dl1 vss {0.15f*cap_scale}
Cw14 rst vss {0.15f*cap_scale}
Cw15 dl2 vss {0.15f*cap_scale}
Cw16 dl3 vss {0.15f*cap_scale}
Cw17 dl4 vss {0.15f*cap_scale}
Cw18 dl5 vss {0.15f*cap_scale}
Cw19 dl6 vss {0.15f*cap_scale}
Cw20 dl7 vss {0.15f*cap_scale}
Cw21 rst_n vss {0.15f*cap_scale}
Cw22 up_inner vss {0.15f*cap_scale}
Cw23 dn_inner vss {0.15f*cap_scale}
Cw24 up_pass vss {0.15f*cap_scale}
Cw25 up_split vss {0.15f*cap_scale}
Cw26 dn_pass vss {0.15f*cap_scale}
Cw27 dn_split vss {0.15f*cap_scale}
.ends
