.subckt pfd ref div pump_en up upb dn dnb phase_lock vdd vss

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

* PHASE-LOCK FLAG
* Flop A samples the leading edge, delayed by the threshold, on the lagging edge. It is clocked from
* the reset chain and fed from rb and db through one-fin gates, so that ref and div carry no extra
* load. Flop B hands its result to phase_lock on the precharge of ra, which follows the falling
* reference edge. In a cycle without a reset (a missing divider edge) the flag keeps its value.
* leading edge
Nfl_p1 lead rb vdd vdd pmos_slvt l=20n nfin=1 $ nand of rb and db, one fin so that rb and db gain one gate each
Nfl_p2 lead db vdd vdd pmos_slvt l=20n nfin=1 $ nand of rb and db
Nfl_n1 lead rb fl_n vss nmos_slvt l=20n nfin=1 $ nand of rb and db
Nfl_n2 fl_n db vss vss nmos_slvt l=20n nfin=1 $ nand of rb and db
* threshold delay
Nft1_p ft1 lead vdd vdd pmos_slvt l=40n nfin=1 $ delay stage, slvt for the least spread over corners
Nft1_n ft1 lead vss vss nmos_slvt l=40n nfin=1 $ delay stage
Nft2_p ft2 ft1 vdd vdd pmos_slvt l=40n nfin=1 $ delay stage
Nft2_n ft2 ft1 vss vss nmos_slvt l=40n nfin=1 $ delay stage
Nft3_p ft3 ft2 vdd vdd pmos_slvt l=40n nfin=1 $ delay stage
Nft3_n ft3 ft2 vss vss nmos_slvt l=40n nfin=1 $ delay stage
Nft4_p lead_late ft3 vdd vdd pmos_slvt l=40n nfin=1 $ delay stage
Nft4_n lead_late ft3 vss vss nmos_slvt l=40n nfin=1 $ delay stage
* lagging edge clock, from the reset chain
Nfk1_p lag_ck dl1 vdd vdd pmos_slvt l=20n nfin=1 $ one fin on dl1, so the reset pulse hardly moves
Nfk1_n lag_ck dl1 vss vss nmos_slvt l=20n nfin=1 $ one fin on dl1
Nfk2_p lag_ckb lag_ck vdd vdd pmos_slvt l=20n nfin=1 $ clock complement
Nfk2_n lag_ckb lag_ck vss vss nmos_slvt l=20n nfin=1 $ clock complement
* flop A master, open while lag_ck is low
Nfam_n lead_late lag_ckb am vss nmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfam_p lead_late lag_ck am vdd pmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfai_p amb am vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
Nfai_n amb am vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
Nfaf_p1 afp amb vdd vdd pmos_lvt l=20n nfin=1 $ master hold, clocked inverter
Nfaf_p2 am lag_ckb afp vdd pmos_lvt l=20n nfin=1 $ master hold, clocked inverter
Nfaf_n2 am lag_ck afn vss nmos_lvt l=20n nfin=1 $ master hold, clocked inverter
Nfaf_n1 afn amb vss vss nmos_lvt l=20n nfin=1 $ master hold, clocked inverter
* flop A slave, near is high when the lagging edge came first
Nfas_n amb lag_ck near vss nmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfas_p amb lag_ckb near vdd pmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfsi_p nearb near vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
Nfsi_n nearb near vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
Nfsf_p1 sfp nearb vdd vdd pmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nfsf_p2 near lag_ck sfp vdd pmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nfsf_n2 near lag_ckb sfn vss nmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nfsf_n1 sfn nearb vss vss nmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
* falling reference clock, from the precharge of ra
Nfr1_p ra_ckb ra vdd vdd pmos_lvt l=20n nfin=1 $ one fin on ra
Nfr1_n ra_ckb ra vss vss nmos_lvt l=20n nfin=1 $ one fin on ra
Nfd1_p da_tap da vdd vdd pmos_lvt l=20n nfin=1 $ same load on da as on ra, to keep the two sides' reset equal
Nfd1_n da_tap da vss vss nmos_lvt l=20n nfin=1 $ same load on da as on ra
Nfr2_p ra_ck ra_ckb vdd vdd pmos_lvt l=20n nfin=1 $ clock of flop B
Nfr2_n ra_ck ra_ckb vss vss nmos_lvt l=20n nfin=1 $ clock of flop B
* flop B master, open while ra is low
Nfbm_n near ra_ckb bm vss nmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfbm_p near ra_ck bm vdd pmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfbi_p bmb bm vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
Nfbi_n bmb bm vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
Nfbf_p1 bfp bmb vdd vdd pmos_lvt l=20n nfin=1 $ master hold, clocked inverter
Nfbf_p2 bm ra_ckb bfp vdd pmos_lvt l=20n nfin=1 $ master hold, clocked inverter
Nfbf_n2 bm ra_ck bfn vss nmos_lvt l=20n nfin=1 $ master hold, clocked inverter
Nfbf_n1 bfn bmb vss vss nmos_lvt l=20n nfin=1 $ master hold, clocked inverter
* flop B slave and output
Nfbs_n bmb ra_ck flag_b vss nmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfbs_p bmb ra_ckb flag_b vdd pmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfti_p flag_hold flag_b vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
Nfti_n flag_hold flag_b vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
Nftf_p1 tfp flag_hold vdd vdd pmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nftf_p2 flag_b ra_ck tfp vdd pmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nftf_n2 flag_b ra_ckb tfn vss nmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nftf_n1 tfn flag_hold vss vss nmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nfo_p phase_lock flag_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF of logic input plus 1 fF of wire
Nfo_n phase_lock flag_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF of logic input plus 1 fF of wire

* FLAG WIRE LOAD
Cw28 lead vss {0.15f*cap_scale}
Cw29 fl_n vss {0.15f*cap_scale}
Cw30 ft1 vss {0.15f*cap_scale}
Cw31 ft2 vss {0.15f*cap_scale}
Cw32 ft3 vss {0.15f*cap_scale}
Cw33 lead_late vss {0.15f*cap_scale}
Cw34 lag_ck vss {0.15f*cap_scale}
Cw35 lag_ckb vss {0.15f*cap_scale}
Cw36 am vss {0.15f*cap_scale}
Cw37 amb vss {0.15f*cap_scale}
Cw38 afp vss {0.15f*cap_scale}
Cw39 afn vss {0.15f*cap_scale}
Cw40 near vss {0.15f*cap_scale}
Cw41 nearb vss {0.15f*cap_scale}
Cw42 sfp vss {0.15f*cap_scale}
Cw43 sfn vss {0.15f*cap_scale}
Cw44 ra_ckb vss {0.15f*cap_scale}
Cw45 da_tap vss {0.15f*cap_scale}
Cw46 ra_ck vss {0.15f*cap_scale}
Cw47 bm vss {0.15f*cap_scale}
Cw48 bmb vss {0.15f*cap_scale}
Cw49 bfp vss {0.15f*cap_scale}
Cw50 bfn vss {0.15f*cap_scale}
Cw51 flag_b vss {0.15f*cap_scale}
Cw52 flag_hold vss {0.15f*cap_scale}
Cw53 tfp vss {0.15f*cap_scale}
Cw54 tfn vss {0.15f*cap_scale}
.ends
