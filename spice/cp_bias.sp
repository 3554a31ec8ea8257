.subckt cp_bias bias_en pbias nbias refbias flagbias vdd vss

* ENABLE
Nen_p en_b bias_en vdd vdd pmos_lvt l=20n nfin=1 $ static
Nen_n en_b bias_en vss vss nmos_lvt l=20n nfin=1 $ static

* CORE
* The reference current is Vgs of Nref over R. Vgs of nmos lvt l40 one fin at 2.75 uA moves by
* -2% at ss and +1% at ff once the current follows res_scale (corner gm/ID tables), so Icp*R1 holds.
Nref core_d core_g vss vss nmos_lvt l=40n nfin=1 $ 0.33 V at 2.75 uA, gm/ID 17
Nfb core_p core_d core_g vss nmos_slvt l=20n nfin=4 $ feedback follower, weak inversion keeps the gate low for headroom
Rref core_g vss {126k*res_scale}
Npc_d core_p core_p vdd vdd pmos_slvt l=160n nfin=16 $ slvt for 0.22 V Vsg so that Nfb keeps 0.1 V across it at ss; l160 16 fins, the W/L of 4 fins at l40, for 2.2 mV of spread
Npc_1 core_d core_p vdd vdd pmos_slvt l=160n nfin=16 $ mirror into Nref
Npc_2 nbias core_p vdd vdd pmos_slvt l=160n nfin=16 $ mirror into the nbias diode

* OUTPUT DIODES
* Icp is the reference current through three mirrors. At 4 fins l40 slvt in weak inversion and 2 fins
* l40 lvt they spread Icp by about a third a sigma over mismatch seeds (4 to 45 uA at trim 8, tt), and the
* loop's bandwidth with it. Every mirror device is now at l160 with the same W/L.
Nnb nbias nbias vss vss nmos_lvt l=160n nfin=8 $ pump down unit, the W/L of 2 fins at l40
* The pbias diode runs four units, so that pbias settles within the loop bench's 4.5 ns after its
* uic start, which kicks every pmos gate towards vdd. At one unit pbias was still 49 mV high there
* with the pump's sources at l640 (pump enable deck, ss).
Npb_n pbias nbias vss vss nmos_lvt l=160n nfin=32 $ four units into the pbias diode
Npb pbias pbias vdd vdd pmos_lvt l=640n nfin=64 $ four up units, the length of the pump's sources

* REFERENCE PATH BIAS
* The starved sources of ref_buffer, injector and ref_delay mirror this diode, so their edges follow
* Vgs/R and not a fraction of vdd, which left them in weak inversion at ss, -20 C and 0.665 V.
Npc_3 refbias core_p vdd vdd pmos_slvt l=160n nfin=16 $ 2.75 uA, as the other core mirrors
Nrb refbias refbias vss vss nmos_slvt l=20n nfin=4 $ diode of the starved sources, their own type and length
Crb refbias vss {20f*cap_scale} $ holds the rail against the sources' drain coupling

* PHASE-LOCK FLAG BIAS
* A diode of its own, so that the flag's switching couples into no rail of the pump or reference path.
Npc_4 flagbias core_p vdd vdd pmos_slvt l=160n nfin=16 $ 2.75 uA, as the other core mirrors
Nfd flagbias flagbias vss vss nmos_lvt l=640n nfin=4 $ the W/L of one fin at l160 on 16 times the area, to cut its offset; the copy in the pfd is l160 at 7 times this W/L

* START-UP
* The stack pulls start high only while nbias is low, and Nsu_inj then pulls the core mirror on.
Nsu_p1 su_1 en_b vdd vdd pmos_rvt l=160n nfin=1 $ weak pull-up, stack of three
Nsu_p2 su_2 en_b su_1 vdd pmos_rvt l=160n nfin=1 $ weak pull-up
Nsu_p3 start en_b su_2 vdd pmos_rvt l=160n nfin=1 $ weak pull-up
Nsu_sense start nbias vss vss nmos_lvt l=40n nfin=8 $ four units of pull-down once running, overrides the stack
Nsu_inj core_p start vss vss nmos_lvt l=20n nfin=1 $ start-up injection

* DISABLE
Noff_pc core_p bias_en vdd vdd pmos_lvt l=20n nfin=1 $ parks the core off
Noff_pb pbias bias_en vdd vdd pmos_lvt l=20n nfin=1 $ up sources off
Noff_nb nbias en_b vss vss nmos_lvt l=20n nfin=1 $ down sources off
Noff_d core_d en_b vss vss nmos_lvt l=20n nfin=1 $ feedback follower off
Noff_s start en_b vss vss nmos_lvt l=20n nfin=1 $ no injection while off
Noff_rb refbias en_b vss vss nmos_lvt l=20n nfin=1 $ reference path sources off
Noff_fb flagbias en_b vss vss nmos_lvt l=20n nfin=1 $ flag source off

* WIRE LOAD
Cw1 en_b vss {0.15f*cap_scale}
Cw2 core_d vss {0.15f*cap_scale}
Cw3 core_g vss {0.15f*cap_scale}
Cw4 core_p vss {0.15f*cap_scale}
Cw5 su_1 vss {0.15f*cap_scale}
Cw6 su_2 vss {0.15f*cap_scale}
Cw7 start vss {0.15f*cap_scale}
.ends
