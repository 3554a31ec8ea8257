model bench kick and leakage: idle pump at default trim with the preset off, vcp and vc1 held at the mid preset
.param vhold=0.325
.include @HEADER@
.include @NETLIST@

* SUPPLY AND STATIC CONTROLS
* Pump enabled with up and dn low, as in lock between detector pulses, trim 8, preset code 00.
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
rbias high bias_en 10k
rpump high pump_en 10k
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 high trim3 10k
rup 0 up 10k
rupb high upb 10k
rdn 0 dn 10k
rdnb high dnb 10k
rpreset0 0 preset0 10k
rpreset1 0 preset1 10k

* KICK LEVEL
* Asserted at 1 ns and released at 6 ns, through a kit-sized inverter pair as the logic would drive it.
* The plate's pull-up is slow at ss, so each level is held 5 ns.
vkick kick_src 0 pwl(0 0 1n 0 1.02n {vdd} 6n {vdd} 6.02n 0)
nk1_p kick_mid kick_src vdd vdd pmos_rvt l=20n nfin=3
nk1_n kick_mid kick_src 0 0 nmos_rvt l=20n nfin=3
nk2_p pump_kick kick_mid vdd vdd pmos_rvt l=20n nfin=3
nk2_n pump_kick kick_mid 0 0 nmos_rvt l=20n nfin=3

* BLOCKS
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
xpump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp vc1 vdd 0 charge_pump
xpreset preset0 preset1 vcp vc1 vdd 0 vctrl_preset
cw_vcp vcp 0 {1f*cap_scale}
cw_vc1 vc1 0 {1f*cap_scale}
cw_pbias pbias 0 {1f*cap_scale}
cw_nbias nbias 0 {1f*cap_scale}
cw_pump_kick pump_kick 0 {1f*cap_scale}

* HELD FILTER NODES
* A positive source current is current that the blocks drive into the held node.
vhold_vcp vcp 0 {vhold}
vhold_vc1 vc1 0 {vhold}

* STEP GUARD
* Corners around both kick edges, so that the step can grow in between.
vguard guard 0 pwl(0 0 0.95n 1 0.98n 0 1.01n 1 1.04n 0 1.08n 1 1.15n 0 5.95n 1 5.98n 0 6.01n 1 6.04n 0 6.08n 1 6.15n 0)
rguard guard 0 1k
* The operating point fails now and then with every node NaN after gmin and source stepping (ff with
* passives 1.2 at 0.341042 V), so model_spice repeats a deck whose operating point fails with noopiter.
.options method=trap reltol=1e-4 rshunt=1e12

.control
set noaskquit

* LEAKAGE
op
let into_vcp = i(vhold_vcp)
let into_vc1 = i(vhold_vc1)
let leakage = into_vcp + into_vc1
echo "into_vcp_a = $&into_vcp"
echo "into_vc1_a = $&into_vc1"
echo "pump_leakage_a = $&leakage"
destroy all

* KICK
* The charge taken out of vc1 is the source's current integrated over each level, less the leakage.
tran 1p 11n 0 100p
meas tran asserted integ i(vhold_vc1) from=0.5n to=5.9n
meas tran released integ i(vhold_vc1) from=5.9n to=10.9n
meas tran idle avg i(vhold_vc1) from=0.1n to=0.9n
let kick = -(asserted - idle*5.4e-9)
let back = released - idle*5.0e-9
echo "kick_charge_c = $&kick"
echo "kick_return_c = $&back"
let reached = time[length(time)-1]
echo "end_time_reached = $&reached"
.endc
.end
