.subckt pfd ref div pump_en up upb dn dnb phase_lock flagbias vdd vss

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
* The threshold is mostly the time a mirrored cp_bias current takes to pull the ramp node down from
* vdd, so it follows Vgs/R rather than the logic's speed. The edges come from up and dn through equal
* two-fin taps, a small share of the pump switches' load, and the reset chain is not tapped.
* The taps, the nand and nor, the first two ramp inverters and the first four clock stages have two
* fins, because with one fin their offsets spread the threshold past the window over mismatch seeds.
* In a cycle without a reset (a missing divider edge) flop B gets no clock and the flag keeps its value.
* pump_en low sets both flops, so phase_lock reads low until the first decision after the enable is
* clocked out on a falling reference edge.

* TAPS
Nfu_p up_tap up vdd vdd pmos_lvt l=20n nfin=2 $ two fins for matching, beside 15 fins of pump switches
Nfu_n up_tap up vss vss nmos_lvt l=20n nfin=2 $ two fins for matching
Nfv_p dn_tap dn vdd vdd pmos_lvt l=20n nfin=2 $ equal to the up tap
Nfv_n dn_tap dn vss vss nmos_lvt l=20n nfin=2 $ equal to the up tap

* LEADING AND LAGGING EDGE
* The stacks of the nand and the nor are split into two halves of opposite order, so that neither side
* of the detector takes the faster input.
Nfl_p1 lead up_tap vdd vdd pmos_lvt l=20n nfin=2 $ nand, rises with the first of up and dn
Nfl_p2 lead dn_tap vdd vdd pmos_lvt l=20n nfin=2 $ nand
Nfl_n1 lead up_tap fl_n1 vss nmos_lvt l=20n nfin=2 $ nand stack, up_tap on top
Nfl_n2 fl_n1 dn_tap vss vss nmos_lvt l=20n nfin=2 $ nand stack
Nfl_n3 lead dn_tap fl_n2 vss nmos_lvt l=20n nfin=2 $ nand stack, dn_tap on top
Nfl_n4 fl_n2 up_tap vss vss nmos_lvt l=20n nfin=2 $ nand stack
Nfg_p1 fg_p1 up_tap vdd vdd pmos_lvt l=20n nfin=2 $ nor stack, up_tap at the supply
Nfg_p2 lag dn_tap fg_p1 vdd pmos_lvt l=20n nfin=2 $ nor stack, rises with the second of up and dn
Nfg_p3 fg_p2 dn_tap vdd vdd pmos_lvt l=20n nfin=2 $ nor stack, dn_tap at the supply
Nfg_p4 lag up_tap fg_p2 vdd pmos_lvt l=20n nfin=2 $ nor stack
Nfg_n1 lag up_tap vss vss nmos_lvt l=20n nfin=2 $ nor
Nfg_n2 lag dn_tap vss vss nmos_lvt l=20n nfin=2 $ nor

* THRESHOLD DELAY
Nfs_p ramp lead vdd vdd pmos_lvt l=20n nfin=2 $ restores the ramp between cycles
Nfs_c ramp flagbias fs_y vss nmos_lvt l=160n nfin=7 $ 7 times the W/L of the flagbias diode, which centres the threshold, at l160 so its drain stays most but not all of the ramp load
Nfs_n fs_y lead vss vss nmos_lvt l=20n nfin=4 $ switch below the source, so the ramp does not share charge with it
Nfs_i1_p ramp_b ramp vdd vdd pmos_lvt l=20n nfin=2 $ restoring inverter, two fins for matching against a little more ramp load
Nfs_i1_n ramp_b ramp vss vss nmos_lvt l=20n nfin=2 $ restoring inverter
Nfs_i2_p ramp_c ramp_b vdd vdd pmos_lvt l=20n nfin=2 $ sharpens the slow ramp edge
Nfs_i2_n ramp_c ramp_b vss vss nmos_lvt l=20n nfin=2 $ sharpens the slow ramp edge
Nfs_i3_p lead_late ramp_c vdd vdd pmos_lvt l=20n nfin=2 $ drives the master pass gate
Nfs_i3_n lead_late ramp_c vss vss nmos_lvt l=20n nfin=2 $ drives the master pass gate

* LAGGING EDGE CLOCK
* Six stages, two more than the ramp stage and its three inverters, so that the flop's setup, which
* scales with the logic, is taken back out of the threshold.
Nfk1_p lag_b lag vdd vdd pmos_lvt l=20n nfin=2 $ clock chain
Nfk1_n lag_b lag vss vss nmos_lvt l=20n nfin=2 $ clock chain
Nfk2_p lag_c lag_b vdd vdd pmos_lvt l=20n nfin=2 $ clock chain
Nfk2_n lag_c lag_b vss vss nmos_lvt l=20n nfin=2 $ clock chain
Nfk5_p lag_d lag_c vdd vdd pmos_lvt l=20n nfin=2 $ clock chain
Nfk5_n lag_d lag_c vss vss nmos_lvt l=20n nfin=2 $ clock chain
Nfk6_p lag_e lag_d vdd vdd pmos_lvt l=20n nfin=2 $ clock chain
Nfk6_n lag_e lag_d vss vss nmos_lvt l=20n nfin=2 $ clock chain
Nfk3_p lag_ckb lag_e vdd vdd pmos_lvt l=20n nfin=2 $ clock complement, four flop gates
Nfk3_n lag_ckb lag_e vss vss nmos_lvt l=20n nfin=2 $ clock complement
Nfk4_p lag_ck lag_ckb vdd vdd pmos_lvt l=20n nfin=2 $ clock, four flop gates
Nfk4_n lag_ck lag_ckb vss vss nmos_lvt l=20n nfin=2 $ clock

* FLOP A MASTER, OPEN WHILE LAG_CK IS LOW
Nfam_n lead_late lag_ckb am vss nmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfam_p lead_late lag_ck am vdd pmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfai_p amb am vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
Nfai_n amb am vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
* The hold is an inverter and a pass gate, not a clocked inverter, because the floating node of a
* clocked inverter kept the last cycle's reading and pushed the next decision towards it.
Nfaf_p afb amb vdd vdd pmos_lvt l=20n nfin=1 $ master hold inverter, minimum
Nfaf_n afb amb vss vss nmos_lvt l=20n nfin=1 $ master hold inverter, minimum
Nfag_n afb lag_ck am vss nmos_lvt l=20n nfin=1 $ master hold pass gate, minimum
Nfag_p afb lag_ckb am vdd pmos_lvt l=20n nfin=1 $ master hold pass gate, minimum

* FLOP A SLAVE, NEAR IS HIGH WHEN THE LAGGING EDGE CAME FIRST
* The slave is fed from am through two inverters, and near is the inverter after its storage node, so
* that the slave's charge hardly reaches the master as the slave opens.
Nfab1_p ams1 am vdd vdd pmos_lvt l=20n nfin=1 $ slave feed, minimum
Nfab1_n ams1 am vss vss nmos_lvt l=20n nfin=1 $ slave feed, minimum
Nfab2_p ams2 ams1 vdd vdd pmos_lvt l=20n nfin=1 $ slave feed, minimum
Nfab2_n ams2 ams1 vss vss nmos_lvt l=20n nfin=1 $ slave feed, minimum
Nfas_n ams2 lag_ck far vss nmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfas_p ams2 lag_ckb far vdd pmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfsi_p near far vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, drives flop B
Nfsi_n near far vss vss nmos_lvt l=20n nfin=1 $ slave inverter, drives flop B
Nfsf_p1 sfp near vdd vdd pmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nfsf_p2 far lag_ck sfp vdd pmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nfsf_n2 far lag_ckb sfn vss nmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nfsf_n1 sfn near vss vss nmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
* The slave is cleared while ra is armed and before the lagging edge, when flop B no longer listens,
* so that every decision starts from the same charge on far.
Nfz1 far ra_ck fz vss nmos_lvt l=20n nfin=2 $ clear stack, two fins to overpower the one-fin hold
Nfz2 fz lag_ckb vss vss nmos_lvt l=20n nfin=2 $ clear stack, off from the lagging edge to the end of reset
* While the pump is off the slave is set to the unlocked reading, so that the flag has one DC state.
* rst then holds ra low and up and dn idle, so both masters are open onto driven nodes.
Nfss far pump_en vdd vdd pmos_lvt l=20n nfin=2 $ set while pump_en is low, two fins against the hold's stack of one-fin nmos

* FALLING REFERENCE CLOCK
* Taken from rak, the keeper sense of ra, and not from ra, whose load sets the end of the reset pulse.
* dak carries an equal tap so that both keepers release alike.
Nfr2_p ra_ck rak vdd vdd pmos_lvt l=20n nfin=1 $ one fin on rak, follows ra
Nfr2_n ra_ck rak vss vss nmos_lvt l=20n nfin=1 $ one fin on rak
Nfd2_p da_ck dak vdd vdd pmos_lvt l=20n nfin=1 $ equal load on dak
Nfd2_n da_ck dak vss vss nmos_lvt l=20n nfin=1 $ equal load on dak
Nfr3_p ra_ckb ra_ck vdd vdd pmos_lvt l=20n nfin=1 $ clock complement of flop B
Nfr3_n ra_ckb ra_ck vss vss nmos_lvt l=20n nfin=1 $ clock complement of flop B

* FLOP B MASTER, OPEN WHILE RA IS LOW
Nfbm_n near ra_ckb bm vss nmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfbm_p near ra_ck bm vdd pmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfbi_p bmb bm vdd vdd pmos_lvt l=20n nfin=1 $ master inverter, minimum
Nfbi_n bmb bm vss vss nmos_lvt l=20n nfin=1 $ master inverter, minimum
Nfbf_p1 bfp bmb vdd vdd pmos_lvt l=20n nfin=1 $ master hold, clocked inverter
Nfbf_p2 bm ra_ckb bfp vdd pmos_lvt l=20n nfin=1 $ master hold, clocked inverter
Nfbf_n2 bm ra_ck bfn vss nmos_lvt l=20n nfin=1 $ master hold, clocked inverter
Nfbf_n1 bfn bmb vss vss nmos_lvt l=20n nfin=1 $ master hold, clocked inverter

* FLOP B SLAVE AND OUTPUT
Nfbs_n bmb ra_ck flag_b vss nmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfbs_p bmb ra_ckb flag_b vdd pmos_lvt l=20n nfin=1 $ pass gate, minimum
Nfti_p flag_hold flag_b vdd vdd pmos_lvt l=20n nfin=1 $ slave inverter, minimum
Nfti_n flag_hold flag_b vss vss nmos_lvt l=20n nfin=1 $ slave inverter, minimum
Nftf_p1 tfp flag_hold vdd vdd pmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nftf_p2 flag_b ra_ck tfp vdd pmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nftf_n2 flag_b ra_ckb tfn vss nmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nftf_n1 tfn flag_hold vss vss nmos_lvt l=20n nfin=1 $ slave hold, clocked inverter
Nfts flag_b pump_en vdd vdd pmos_lvt l=20n nfin=2 $ phase_lock low while pump_en is low, two fins against the hold's stack of one-fin nmos
Nfo_p phase_lock flag_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF of logic input plus 1 fF of wire
Nfo_n phase_lock flag_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF of logic input plus 1 fF of wire

* FLAG WIRE LOAD
Cw28 up_tap vss {0.15f*cap_scale}
Cw29 dn_tap vss {0.15f*cap_scale}
Cw30 lead vss {0.15f*cap_scale}
Cw31 fl_n1 vss {0.15f*cap_scale}
Cw32 fg_p1 vss {0.15f*cap_scale}
Cw33 lag vss {0.15f*cap_scale}
Cw34 ramp vss {0.15f*cap_scale}
Cw35 fs_y vss {0.15f*cap_scale}
Cw36 lead_late vss {0.15f*cap_scale}
Cw37 lag_ckb vss {0.15f*cap_scale}
Cw38 lag_ck vss {0.15f*cap_scale}
Cw39 am vss {0.15f*cap_scale}
Cw40 amb vss {0.15f*cap_scale}
Cw41 afb vss {0.15f*cap_scale}
Cw42 near vss {0.15f*cap_scale}
Cw43 far vss {0.15f*cap_scale}
Cw44 sfp vss {0.15f*cap_scale}
Cw45 sfn vss {0.15f*cap_scale}
Cw46 ra_ck vss {0.15f*cap_scale}
Cw47 da_ck vss {0.15f*cap_scale}
Cw48 ra_ckb vss {0.15f*cap_scale}
Cw49 bm vss {0.15f*cap_scale}
Cw50 bmb vss {0.15f*cap_scale}
Cw51 bfp vss {0.15f*cap_scale}
Cw52 bfn vss {0.15f*cap_scale}
Cw53 flag_b vss {0.15f*cap_scale}
Cw54 flag_hold vss {0.15f*cap_scale}
Cw55 tfp vss {0.15f*cap_scale}
Cw56 tfn vss {0.15f*cap_scale}
Cw57 ramp_b vss {0.15f*cap_scale}
Cw58 ramp_c vss {0.15f*cap_scale}
Cw59 lag_b vss {0.15f*cap_scale}
Cw60 lag_c vss {0.15f*cap_scale}
Cw61 fl_n2 vss {0.15f*cap_scale}
Cw62 fg_p2 vss {0.15f*cap_scale}
Cw63 lag_d vss {0.15f*cap_scale}
Cw64 lag_e vss {0.15f*cap_scale}
Cw65 ams1 vss {0.15f*cap_scale}
Cw66 ams2 vss {0.15f*cap_scale}
Cw67 fz vss {0.15f*cap_scale}
.ends
