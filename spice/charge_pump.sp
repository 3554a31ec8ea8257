.subckt charge_pump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias out kick vdd vss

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
* The default trim's leg gates take 4-fin lvt switches. At one rvt fin the gate of the 128-fin source
* lagged pbias by 30 mV at 4.5 ns into a run started as the loop bench starts (pump enable deck, ss).
Ngp3_n pbias trim3 gp3 vss nmos_lvt l=20n nfin=4 $ static gate, settles with the leg's gate load
Ngp3_p pbias trim_b3 gp3 vdd pmos_lvt l=20n nfin=4 $ static gate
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
Ngn3_n nb_adj trim3 gn3 vss nmos_lvt l=20n nfin=4 $ static gate, as the up side
Ngn3_p nb_adj trim_b3 gn3 vdd pmos_lvt l=20n nfin=4 $ static gate
Ngn3_off gn3 trim_b3 vss vss nmos_rvt l=20n nfin=1 $ parks the leg off

* LEG GATE BYPASS
* A source drain steps by up to 0.3 V while its switches change over, which through Cgd kicked an
* unbypassed leg gate by 30 mV for tens of ps. 8 fF a unit holds the kick under 1 mV.
Cbp0 gp0 vdd {8f*cap_scale}
Cbp1 gp1 vdd {16f*cap_scale}
Cbp2 gp2 vdd {32f*cap_scale}
Cbp3 gp3 vdd {64f*cap_scale}
Cbn0 gn0 vss {8f*cap_scale}
Cbn1 gn1 vss {16f*cap_scale}
Cbn2 gn2 vss {32f*cap_scale}
Cbn3 gn3 vss {64f*cap_scale}

* UP SOURCES
* The detector drives the switch gates directly, and holds up and dn low while pump_en is low, so
* every source then runs into the dump node. pump_en is not used here.
* One unit is 2.75 uA in 16 fins at l640, the W/L of the first cut's 2 fins at l40, so Vdsat stays near
* 0.1 V and the switch keeps its drop at vcp 0.45 V and 0.665 V. The threshold spread falls as one over
* the root of fins times length, 1.1 mV a unit against 12.5 mV at l40, and a leg's current error is
* gm/ID times it, about 20 per volt at this density. A leg against the replica sets the up to down
* mismatch, and the reset pulse times it is static phase error. At 8 fins and l320 the default leg
* and the replica alone gave 1.74 ps of sigma at ss over 20 seeds, so the sources take four times that
* area. At 2 fins and l160 the up current fell by 10% at 0.45 V and ss.
* Every leg has its own switch pair at one fin a unit, exactly as the replica, so the switch drop
* tracks the replica at every trim code.
Nup0 xu0 gp0 vdd vdd pmos_lvt l=640n nfin=16 $ 1 unit
Nup1 xu1 gp1 vdd vdd pmos_lvt l=640n nfin=32 $ 2 units
Nup2 xu2 gp2 vdd vdd pmos_lvt l=640n nfin=64 $ 4 units
Nup3 xu3 gp3 vdd vdd pmos_lvt l=640n nfin=128 $ 8 units
Nsu0 out upb xu0 vdd pmos_lvt l=20n nfin=1 $ one fin a unit, about 15 mV drop
Nsu1 out upb xu1 vdd pmos_lvt l=20n nfin=2 $ one fin a unit
Nsu2 out upb xu2 vdd pmos_lvt l=20n nfin=4 $ one fin a unit
Nsu3 out upb xu3 vdd pmos_lvt l=20n nfin=8 $ one fin a unit
Nud0 dump up xu0 vdd pmos_lvt l=20n nfin=1 $ as the output switch
Nud1 dump up xu1 vdd pmos_lvt l=20n nfin=2 $ as the output switch
Nud2 dump up xu2 vdd pmos_lvt l=20n nfin=4 $ as the output switch
Nud3 dump up xu3 vdd pmos_lvt l=20n nfin=8 $ as the output switch

* DOWN SOURCES
* One unit is 2.75 uA in 16 fins at l640, as the up unit.
Ndn0 xd0 gn0 vss vss nmos_lvt l=640n nfin=16 $ 1 unit
Ndn1 xd1 gn1 vss vss nmos_lvt l=640n nfin=32 $ 2 units
Ndn2 xd2 gn2 vss vss nmos_lvt l=640n nfin=64 $ 4 units
Ndn3 xd3 gn3 vss vss nmos_lvt l=640n nfin=128 $ 8 units
Nsd0 out dn xd0 vss nmos_lvt l=20n nfin=1 $ one fin a unit
Nsd1 out dn xd1 vss nmos_lvt l=20n nfin=2 $ one fin a unit
Nsd2 out dn xd2 vss nmos_lvt l=20n nfin=4 $ one fin a unit
Nsd3 out dn xd3 vss nmos_lvt l=20n nfin=8 $ one fin a unit
Ndd0 dump dnb xd0 vss nmos_lvt l=20n nfin=1 $ as the output switch
Ndd1 dump dnb xd1 vss nmos_lvt l=20n nfin=2 $ as the output switch
Ndd2 dump dnb xd2 vss nmos_lvt l=20n nfin=4 $ as the output switch
Ndd3 dump dnb xd3 vss nmos_lvt l=20n nfin=8 $ as the output switch

* REPLICA
* Eight units of each polarity with their switches held on, the size of the default trim's legs. The
* amplifier below moves the down gates until the replica midpoint equals out, so up and down match at
* whatever voltage out sits. A leg's up and down currents each copy the replica through a mirror, so
* the replica's own spread enters every leg, and at one unit it was a quarter of the current a sigma.
Nrep_up rep_u pbias vdd vdd pmos_lvt l=640n nfin=128 $ eight units, as the default trim's up leg
Nrep_su rep vss rep_u vdd pmos_lvt l=20n nfin=8 $ one fin a unit, as the leg switches
Nrep_sd rep vdd rep_d vss nmos_lvt l=20n nfin=8 $ one fin a unit
Nrep_dn rep_d nb_adj vss vss nmos_lvt l=640n nfin=128 $ eight units, as the default trim's down leg

* MATCHING AMPLIFIER
* A pmos input pair leaves nb_adj near the gate voltage of a unit down source at every input level.
* Input pair in weak inversion so that the common mode reaches 0.45 V at 0.665 V supply, 0.34 uA a fin (pmos slvt l40 table).
Nma_t ma_t pbias vdd vdd pmos_lvt l=640n nfin=16 $ unit tail, 2.75 uA
Nma_1 ma_x rep ma_t vdd pmos_slvt l=80n nfin=8 $ weak inversion pair, Vsg about 0.2 V leaves the drain headroom at 0.20 V in; l80 and 8 fins for offset
Nma_2 nb_adj out ma_t vdd pmos_slvt l=80n nfin=8 $ weak inversion pair
Nma_l1 ma_x ma_x vss vss nmos_lvt l=640n nfin=16 $ 1.4 uA, same device as a down unit
Nma_l2 nb_adj ma_x vss vss nmos_lvt l=640n nfin=16 $ mirror load
* The gates of every down leg sit on nb_adj. Cc sets the dominant pole well below the replica node.
Cma nb_adj vss {1p*cap_scale}
* At power-up nb_adj starts at 0 V with rep near vdd, and the tail alone charged Cma too slowly at ss and
* vcp 0.45 V. This follower lifts nb_adj to rep less a threshold and is off once the loop holds rep at out.
Nma_sb vdd rep nb_adj vss nmos_rvt l=40n nfin=1 $ slew aid, off in operation

* DUMP FOLLOWER
* While the pump idles every up source feeds the dump node and every down source drains it, so the
* follower takes up the difference, the leg mismatch. The dump node then sits that current over the
* follower's gm away from out, and each switch-over moves the charge of the leg's drain node times that
* offset into out, in the same direction for both legs. Sixteen units of tail in a weak-inversion pair
* give about 0.8 mS, so 2 uA of mismatch leaves 2.5 mV. The pair takes four times the area of 16 fins
* at l80, because the offset works on source drain nodes of 128 fins.
* The loads carry 22 uA each and keep the current density of 32 fins at 11 uA. At 32 fins they ran short
* of headroom at vcp 0.45 V, and the balance point at ss moved from 1.67 to 3.04 ps.
Nfo_t fo_t nbias vss vss nmos_lvt l=40n nfin=32 $ sixteen units of tail, 44 uA
Nfo_1 fo_x out fo_t vss nmos_slvt l=160n nfin=32 $ weak inversion pair, l160 and 32 fins for its own offset
Nfo_2 dump dump fo_t vss nmos_slvt l=160n nfin=32 $ weak inversion pair
Nfo_l1 fo_x fo_x vdd vdd pmos_lvt l=160n nfin=64 $ mirror load, Vsg as at half the tail
Nfo_l2 dump fo_x vdd vdd pmos_lvt l=160n nfin=64 $ mirror load
* The follower sources only its tail current, so the dump node holds the charge of a lone up or down pulse.
Cdump dump vss {100f*cap_scale}

* KICK
* A capacitor from the kick node (vc1) to a static inverter output. Asserting pump_kick pulls the
* bottom plate from vdd to 0 and takes Ck*vdd out of vc1, so vctrl falls and the ring slows.
* Releasing it puts the same charge back, wherever vc1 sits, and no switch touches the filter.
Nki1_p kick_b pump_kick vdd vdd pmos_rvt l=20n nfin=1 $ one small load on pump_kick
Nki1_n kick_b pump_kick vss vss nmos_rvt l=20n nfin=1 $ one small load on pump_kick
Nki2_p kick_drive kick_b vdd vdd pmos_rvt l=20n nfin=2 $ taper to the plate driver
Nki2_n kick_drive kick_b vss vss nmos_rvt l=20n nfin=2 $ taper to the plate driver
Nki3_p kick_plate kick_drive vdd vdd pmos_rvt l=20n nfin=2 $ plate at vdd while idle, static so the full rail is reached; the filter's 12 ns sets the step, not this edge
Nki3_n kick_plate kick_drive vss vss nmos_rvt l=20n nfin=2 $ plate at 0 during the test
* Ck scales with cap_scale as C1 does, so the step Ck*vdd/(C1+C2+C3) follows only the supply. 56 fF
* gives -0.944 mV at tt and -0.095 to -0.120% of frequency over the corners and crossings (kick deck
* and the ring's chord, 2026-12-22, runs/kick.md).
* The idle plate sits on vdd, so supply ripple reaches vc1 at Ck/C1 (0.14%).
Ck kick kick_plate {56f*cap_scale}

* WIRE LOAD
Cw1 trim_b0 vss {0.15f*cap_scale}
Cw2 trim_b1 vss {0.15f*cap_scale}
Cw3 trim_b2 vss {0.15f*cap_scale}
Cw4 trim_b3 vss {0.15f*cap_scale}
Cw5 gp0 vss {0.15f*cap_scale}
Cw6 gp1 vss {0.15f*cap_scale}
Cw7 gp2 vss {0.15f*cap_scale}
Cw8 gp3 vss {0.15f*cap_scale}
Cw9 gn0 vss {0.15f*cap_scale}
Cw10 gn1 vss {0.15f*cap_scale}
Cw11 gn2 vss {0.15f*cap_scale}
Cw12 gn3 vss {0.15f*cap_scale}
Cw13 xu0 vss {0.15f*cap_scale}
Cw14 xu1 vss {0.15f*cap_scale}
Cw15 xu2 vss {0.15f*cap_scale}
Cw16 xu3 vss {0.15f*cap_scale}
Cw17 xd0 vss {0.15f*cap_scale}
Cw18 xd1 vss {0.15f*cap_scale}
Cw19 xd2 vss {0.15f*cap_scale}
Cw20 xd3 vss {0.15f*cap_scale}
Cw21 dump vss {0.15f*cap_scale}
Cw22 rep_u vss {0.15f*cap_scale}
Cw23 rep vss {0.15f*cap_scale}
Cw24 rep_d vss {0.15f*cap_scale}
Cw25 nb_adj vss {0.15f*cap_scale}
Cw26 ma_t vss {0.15f*cap_scale}
Cw27 ma_x vss {0.15f*cap_scale}
Cw28 fo_t vss {0.15f*cap_scale}
Cw29 fo_x vss {0.15f*cap_scale}
Cw30 kick_b vss {0.15f*cap_scale}
Cw31 kick_drive vss {0.15f*cap_scale}
Cw32 kick_plate vss {0.15f*cap_scale}
.ends
