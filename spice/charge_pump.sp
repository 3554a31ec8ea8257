.subckt charge_pump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias out kick vdd vss

* STEERING GATES
Nen_p en_b pump_en vdd vdd pmos_lvt l=20n nfin=1 $ static
Nen_n en_b pump_en vss vss nmos_lvt l=20n nfin=1 $ static
* s_up_b = nand(up, pump_en)
Nsu_p1 s_up_b up vdd vdd pmos_lvt l=20n nfin=2 $ FO4 into 15 switch fins (inverter table)
Nsu_p2 s_up_b pump_en vdd vdd pmos_lvt l=20n nfin=2 $ FO4 into 15 switch fins
Nsu_n1 s_up_b up su_n vss nmos_lvt l=20n nfin=2 $ FO4 into 15 switch fins
Nsu_n2 su_n pump_en vss vss nmos_lvt l=20n nfin=2 $ FO4 into 15 switch fins
* d_up_b = nor(upb, en_b)
Ndu_p1 du_p upb vdd vdd pmos_lvt l=20n nfin=3 $ stacked pmos, one more fin
Ndu_p2 d_up_b en_b du_p vdd pmos_lvt l=20n nfin=3 $ stacked pmos, one more fin
Ndu_n1 d_up_b upb vss vss nmos_lvt l=20n nfin=2 $ FO4 into 15 dump switch fins
Ndu_n2 d_up_b en_b vss vss nmos_lvt l=20n nfin=2 $ FO4 into 15 dump switch fins
* s_dn = nor(dnb, en_b)
Nsd_p1 sd_p dnb vdd vdd pmos_lvt l=20n nfin=3 $ stacked pmos, one more fin
Nsd_p2 s_dn en_b sd_p vdd pmos_lvt l=20n nfin=3 $ stacked pmos, one more fin
Nsd_n1 s_dn dnb vss vss nmos_lvt l=20n nfin=2 $ FO4 into 15 switch fins
Nsd_n2 s_dn en_b vss vss nmos_lvt l=20n nfin=2 $ FO4 into 15 switch fins
* d_dn = nand(dn, pump_en)
Ndd_p1 d_dn dn vdd vdd pmos_lvt l=20n nfin=2 $ FO4 into 15 dump switch fins
Ndd_p2 d_dn pump_en vdd vdd pmos_lvt l=20n nfin=2 $ FO4 into 15 dump switch fins
Ndd_n1 d_dn dn dd_n vss nmos_lvt l=20n nfin=2 $ FO4 into 15 dump switch fins
Ndd_n2 dd_n pump_en vss vss nmos_lvt l=20n nfin=2 $ FO4 into 15 dump switch fins

* TRIM DECODE
Nt0_p trim_b0 trim0 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nt0_n trim_b0 trim0 vss vss nmos_lvt l=20n nfin=1 $ static
Nt1_p trim_b1 trim1 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nt1_n trim_b1 trim1 vss vss nmos_lvt l=20n nfin=1 $ static
Nt2_p trim_b2 trim2 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nt2_n trim_b2 trim2 vss vss nmos_lvt l=20n nfin=1 $ static
Nt3_p trim_b3 trim3 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nt3_n trim_b3 trim3 vss vss nmos_lvt l=20n nfin=1 $ static

* LEG GATES
* An unused leg has its gate at the rail, so it draws nothing.
Ngp0_n pbias trim0 gp0 vss nmos_rvt l=20n nfin=1 $ static gate, size irrelevant
Ngp0_p pbias trim_b0 gp0 vdd pmos_rvt l=20n nfin=1 $ static gate
Ngp0_off gp0 trim0 vdd vdd pmos_rvt l=20n nfin=1 $ parks the leg off
Ngp1_n pbias trim1 gp1 vss nmos_rvt l=20n nfin=1 $ static gate
Ngp1_p pbias trim_b1 gp1 vdd pmos_rvt l=20n nfin=1 $ static gate
Ngp1_off gp1 trim1 vdd vdd pmos_rvt l=20n nfin=1 $ parks the leg off
Ngp2_n pbias trim2 gp2 vss nmos_rvt l=20n nfin=1 $ static gate
Ngp2_p pbias trim_b2 gp2 vdd pmos_rvt l=20n nfin=1 $ static gate
Ngp2_off gp2 trim2 vdd vdd pmos_rvt l=20n nfin=1 $ parks the leg off
Ngp3_n pbias trim3 gp3 vss nmos_rvt l=20n nfin=1 $ static gate
Ngp3_p pbias trim_b3 gp3 vdd pmos_rvt l=20n nfin=1 $ static gate
Ngp3_off gp3 trim3 vdd vdd pmos_rvt l=20n nfin=1 $ parks the leg off
Ngn0_n nb_adj trim0 gn0 vss nmos_rvt l=20n nfin=1 $ static gate
Ngn0_p nb_adj trim_b0 gn0 vdd pmos_rvt l=20n nfin=1 $ static gate
Ngn0_off gn0 trim_b0 vss vss nmos_rvt l=20n nfin=1 $ parks the leg off
Ngn1_n nb_adj trim1 gn1 vss nmos_rvt l=20n nfin=1 $ static gate
Ngn1_p nb_adj trim_b1 gn1 vdd pmos_rvt l=20n nfin=1 $ static gate
Ngn1_off gn1 trim_b1 vss vss nmos_rvt l=20n nfin=1 $ parks the leg off
Ngn2_n nb_adj trim2 gn2 vss nmos_rvt l=20n nfin=1 $ static gate
Ngn2_p nb_adj trim_b2 gn2 vdd pmos_rvt l=20n nfin=1 $ static gate
Ngn2_off gn2 trim_b2 vss vss nmos_rvt l=20n nfin=1 $ parks the leg off
Ngn3_n nb_adj trim3 gn3 vss nmos_rvt l=20n nfin=1 $ static gate
Ngn3_p nb_adj trim_b3 gn3 vdd pmos_rvt l=20n nfin=1 $ static gate
Ngn3_off gn3 trim_b3 vss vss nmos_rvt l=20n nfin=1 $ parks the leg off

* UP SOURCES
* One unit is 2.75 uA in 2 fins at l40, gm/ID 17 and Vdsat near 0.1 V (pmos lvt l40 table).
* Every leg has its own switch pair at one fin a unit, exactly as the replica, so the switch drop
* tracks the replica at every trim code.
Nup0 xu0 gp0 vdd vdd pmos_lvt l=40n nfin=2 $ 1 unit
Nup1 xu1 gp1 vdd vdd pmos_lvt l=40n nfin=4 $ 2 units
Nup2 xu2 gp2 vdd vdd pmos_lvt l=40n nfin=8 $ 4 units
Nup3 xu3 gp3 vdd vdd pmos_lvt l=40n nfin=16 $ 8 units
Nsu0 out s_up_b xu0 vdd pmos_lvt l=20n nfin=1 $ one fin a unit, about 15 mV drop
Nsu1 out s_up_b xu1 vdd pmos_lvt l=20n nfin=2 $ one fin a unit
Nsu2 out s_up_b xu2 vdd pmos_lvt l=20n nfin=4 $ one fin a unit
Nsu3 out s_up_b xu3 vdd pmos_lvt l=20n nfin=8 $ one fin a unit
Nud0 dump d_up_b xu0 vdd pmos_lvt l=20n nfin=1 $ as the output switch
Nud1 dump d_up_b xu1 vdd pmos_lvt l=20n nfin=2 $ as the output switch
Nud2 dump d_up_b xu2 vdd pmos_lvt l=20n nfin=4 $ as the output switch
Nud3 dump d_up_b xu3 vdd pmos_lvt l=20n nfin=8 $ as the output switch

* DOWN SOURCES
* One unit is 2.75 uA in 2 fins at l40, gm/ID 21 and Vdsat near 0.1 V (nmos lvt l40 table).
Ndn0 xd0 gn0 vss vss nmos_lvt l=40n nfin=2 $ 1 unit
Ndn1 xd1 gn1 vss vss nmos_lvt l=40n nfin=4 $ 2 units
Ndn2 xd2 gn2 vss vss nmos_lvt l=40n nfin=8 $ 4 units
Ndn3 xd3 gn3 vss vss nmos_lvt l=40n nfin=16 $ 8 units
Nsd0 out s_dn xd0 vss nmos_lvt l=20n nfin=1 $ one fin a unit
Nsd1 out s_dn xd1 vss nmos_lvt l=20n nfin=2 $ one fin a unit
Nsd2 out s_dn xd2 vss nmos_lvt l=20n nfin=4 $ one fin a unit
Nsd3 out s_dn xd3 vss nmos_lvt l=20n nfin=8 $ one fin a unit
Ndd0 dump d_dn xd0 vss nmos_lvt l=20n nfin=1 $ as the output switch
Ndd1 dump d_dn xd1 vss nmos_lvt l=20n nfin=2 $ as the output switch
Ndd2 dump d_dn xd2 vss nmos_lvt l=20n nfin=4 $ as the output switch
Ndd3 dump d_dn xd3 vss nmos_lvt l=20n nfin=8 $ as the output switch

* REPLICA
* One unit of each polarity with its switch held on. The amplifier below moves the down gates until
* the replica midpoint equals out, so up and down match at whatever voltage out sits.
Nrep_up rep_u pbias vdd vdd pmos_lvt l=40n nfin=2 $ unit
Nrep_su rep vss rep_u vdd pmos_lvt l=20n nfin=1 $ one fin a unit, as the leg switches
Nrep_sd rep vdd rep_d vss nmos_lvt l=20n nfin=1 $ one fin a unit
Nrep_dn rep_d nb_adj vss vss nmos_lvt l=40n nfin=2 $ unit

* MATCHING AMPLIFIER
* A pmos input pair leaves nb_adj near the gate voltage of a unit down source at every input level.
* Input pair in weak inversion so that the common mode reaches 0.45 V at 0.665 V supply, 0.34 uA a fin (pmos slvt l40 table).
Nma_t ma_t pbias vdd vdd pmos_lvt l=40n nfin=2 $ unit tail, 2.75 uA
Nma_1 ma_x rep ma_t vdd pmos_slvt l=40n nfin=4 $ weak inversion pair, Vsg about 0.2 V leaves the drain headroom at 0.20 V in
Nma_2 nb_adj out ma_t vdd pmos_slvt l=40n nfin=4 $ weak inversion pair
Nma_l1 ma_x ma_x vss vss nmos_lvt l=40n nfin=2 $ 1.4 uA, gm/ID 21 (nmos lvt l40 table), same device as a down unit
Nma_l2 nb_adj ma_x vss vss nmos_lvt l=40n nfin=2 $ mirror load
* The gates of every down leg sit on nb_adj. Cc sets the dominant pole well below the replica node.
Cma nb_adj vss {1p*cap_scale}

* DUMP FOLLOWER
Nfo_t fo_t nbias vss vss nmos_lvt l=40n nfin=2 $ unit tail, 2.75 uA
Nfo_1 fo_x out fo_t vss nmos_slvt l=20n nfin=4 $ weak inversion pair
Nfo_2 dump dump fo_t vss nmos_slvt l=20n nfin=4 $ weak inversion pair
Nfo_l1 fo_x fo_x vdd vdd pmos_lvt l=40n nfin=2 $ mirror load
Nfo_l2 dump fo_x vdd vdd pmos_lvt l=40n nfin=2 $ mirror load
* The follower sources only its tail current, so the dump node holds the charge of a lone up or down pulse.
Cdump dump vss {100f*cap_scale}

* KICK
Nkd1_p kd1 pump_kick vdd vdd pmos_rvt l=40n nfin=1 $ non-overlap delay
Nkd1_n kd1 pump_kick vss vss nmos_rvt l=40n nfin=1 $ non-overlap delay
Nkd2_p kd kd1 vdd vdd pmos_rvt l=40n nfin=1 $ non-overlap delay
Nkd2_n kd kd1 vss vss nmos_rvt l=40n nfin=1 $ non-overlap delay
* share = and(pump_kick, kd), charge_b = or(pump_kick, kd)
Nks_p1 share_b pump_kick vdd vdd pmos_lvt l=20n nfin=1 $ nand
Nks_p2 share_b kd vdd vdd pmos_lvt l=20n nfin=1 $ nand
Nks_n1 share_b pump_kick ks_n vss nmos_lvt l=20n nfin=1 $ nand
Nks_n2 ks_n kd vss vss nmos_lvt l=20n nfin=1 $ nand
Nksi_p share share_b vdd vdd pmos_lvt l=20n nfin=1 $ inverter
Nksi_n share share_b vss vss nmos_lvt l=20n nfin=1 $ inverter
Nkc_p1 kc_p pump_kick vdd vdd pmos_lvt l=20n nfin=2 $ nor
Nkc_p2 charge kd kc_p vdd pmos_lvt l=20n nfin=2 $ nor
Nkc_n1 charge pump_kick vss vss nmos_lvt l=20n nfin=1 $ nor
Nkc_n2 charge kd vss vss nmos_lvt l=20n nfin=1 $ nor
Nkci_p charge_b charge vdd vdd pmos_lvt l=20n nfin=1 $ inverter
Nkci_n charge_b charge vss vss nmos_lvt l=20n nfin=1 $ inverter
Nk_chg ck charge_b vdd vdd pmos_lvt l=20n nfin=4 $ recharges the capacitor to vdd within 5 time constants of the 2 ns low phase at ss
* The sharing gate is rvt to keep its off leakage into the filter in the pA range.
Nk_sn ck share kick vss nmos_rvt l=40n nfin=12 $ l40 against leakage, 12 fins for about 0.35 ns into the capacitor at ss
Nk_sp ck share_b kick vdd pmos_rvt l=40n nfin=12 $ passes the upper part of the swing
* 57 fC is the capacitor times vdd less about 0.3 V on the kick node.
Ck ck vss {142f*cap_scale}

* WIRE LOAD
Cw1 en_b vss {0.15f*cap_scale}
Cw2 s_up_b vss {0.15f*cap_scale}
Cw3 su_n vss {0.15f*cap_scale}
Cw4 d_up_b vss {0.15f*cap_scale}
Cw5 du_p vss {0.15f*cap_scale}
Cw6 s_dn vss {0.15f*cap_scale}
Cw7 sd_p vss {0.15f*cap_scale}
Cw8 d_dn vss {0.15f*cap_scale}
Cw9 dd_n vss {0.15f*cap_scale}
Cw10 trim_b0 vss {0.15f*cap_scale}
Cw11 trim_b1 vss {0.15f*cap_scale}
Cw12 trim_b2 vss {0.15f*cap_scale}
Cw13 trim_b3 vss {0.15f*cap_scale}
Cw14 gp0 vss {0.15f*cap_scale}
Cw15 gp1 vss {0.15f*cap_scale}
Cw16 gp2 vss {0.15f*cap_scale}
Cw17 gp3 vss {0.15f*cap_scale}
Cw18 gn0 vss {0.15f*cap_scale}
Cw19 gn1 vss {0.15f*cap_scale}
Cw20 gn2 vss {0.15f*cap_scale}
Cw21 gn3 vss {0.15f*cap_scale}
Cw22 xu0 vss {0.15f*cap_scale}
Cw23 xu1 vss {0.15f*cap_scale}
Cw24 xu2 vss {0.15f*cap_scale}
Cw25 xu3 vss {0.15f*cap_scale}
Cw26 xd0 vss {0.15f*cap_scale}
Cw27 xd1 vss {0.15f*cap_scale}
Cw28 xd2 vss {0.15f*cap_scale}
Cw29 xd3 vss {0.15f*cap_scale}
Cw30 dump vss {0.15f*cap_scale}
Cw31 rep_u vss {0.15f*cap_scale}
Cw32 rep vss {0.15f*cap_scale}
Cw33 rep_d vss {0.15f*cap_scale}
Cw34 nb_adj vss {0.15f*cap_scale}
Cw35 ma_t vss {0.15f*cap_scale}
Cw36 ma_x vss {0.15f*cap_scale}
Cw37 fo_t vss {0.15f*cap_scale}
Cw38 fo_x vss {0.15f*cap_scale}
Cw39 kd1 vss {0.15f*cap_scale}
Cw40 kd vss {0.15f*cap_scale}
Cw41 share_b vss {0.15f*cap_scale}
Cw42 ks_n vss {0.15f*cap_scale}
Cw43 share vss {0.15f*cap_scale}
Cw44 kc_p vss {0.15f*cap_scale}
Cw45 charge vss {0.15f*cap_scale}
Cw46 charge_b vss {0.15f*cap_scale}
Cw47 ck vss {0.15f*cap_scale}
.ends
