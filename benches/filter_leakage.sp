filter leakage: current into vcp and the kick node at the lock point with the pump idle and no preset
* Run with tools/spice_run.sh CORNER benches/filter_leakage.sp FOLDER. The pump is enabled at trim 8
* with up and dn low, the preset code is 00, and vcp, the kick node and vctrl are held at 0.35 V by
* sources. A current into vcp is answered in lock by a static phase error of the current times the
* reference period over Icp. The kick node is read with pump_kick released and asserted.
.include @HEADER@
.include @ROOT@/spice/charge_pump.sp
.include @ROOT@/spice/cp_bias.sp
.include @ROOT@/spice/vctrl_preset.sp
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vpump_en pump_en 0 {vdd}
vkick pump_kick 0 0
vlevel vdd_level 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vp0 preset0 0 0
vp1 preset1 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xb bias_en pbias nbias refbias flagbias vdd 0 cp_bias
xcp up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp kick vdd 0 charge_pump
xpre preset0 preset1 vcp kick vdd 0 vctrl_preset
vkick_hold kick 0 0.35
vhold_cp vcp 0 0.35
vhold_ctl vctrl 0 0.35
* The ring's vctrl gate load, three footers of 180 fins and the 8-fin bias replica
Nvctrl_load 0 vctrl 0 0 nmos_lvt l=40n nfin=548
.options rshunt=1e12
.control
* Positive: the circuit drives current into the held node.
op
let into_vcp_na = i(vhold_cp)*1e9
let into_kick_na = i(vkick_hold)*1e9
let into_vctrl_na = i(vhold_ctl)*1e9
echo "into_vcp_na = $&into_vcp_na"
echo "into_kick_na = $&into_kick_na"
echo "into_vctrl_na = $&into_vctrl_na"
alter vkick dc = $&vdd_level
op
let into_kick_asserted_na = i(vkick_hold)*1e9
let into_vcp_asserted_na = i(vhold_cp)*1e9
echo "into_kick_asserted_na = $&into_kick_asserted_na"
echo "into_vcp_asserted_na = $&into_vcp_asserted_na"
.endc
.end
