vctrl preset check: low, mid and high presets into the filter and the disabled pump
.include @HEADER@
.include @ROOT@/spice/vctrl_preset.sp
.include @ROOT@/spice/charge_pump.sp
.include @ROOT@/spice/cp_bias.sp
.include @ROOT@/spice/loop_filter.sp

* SUPPLY AND STATIC CONTROLS
* The pump is disabled and the detector holds up and dn low, as during band calibration.
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
rbias high bias_en 10k
rpump 0 pump_en 10k
rkick 0 pump_kick 10k
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 high trim3 10k
rup 0 up 10k
rupb high upb 10k
rdn 0 dn 10k
rdnb high dnb 10k
vpreset0 preset0_src 0 0
vpreset1 preset1_src 0 0
rpreset0 preset0_src preset0 10k
rpreset1 preset1_src preset1 10k

* BLOCKS
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
xpump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp vc1 vdd 0 charge_pump
xpreset preset0 preset1 vcp vc1 vdd 0 vctrl_preset
xfilter vcp vc1 vctrl 0 loop_filter

* WIRE LOADS BETWEEN BLOCKS
cw_vcp vcp 0 {1f*cap_scale}
cw_vc1 vc1 0 {1f*cap_scale}
cw_vctrl vctrl 0 {1f*cap_scale}
cw_pbias pbias 0 {1f*cap_scale}
cw_nbias nbias 0 {1f*cap_scale}

* The ring is left out. Its vctrl input is gates alone, and its bank nodes left the operating point
* unsolved at ff with res_scale and cap_scale 1.2.
.options rshunt=1e12
* The supply is read from the parameter, not from an operating point with no code set: vcp then hangs
* on leakage alone, and that operating point did not solve at ss, -20 C, with res_scale and cap_scale 1.2.
.csparam supply_value={vdd}

.control
set noaskquit
let supply = supply_value
set supply = "$&supply"

* PRESET CODES
* preset[1:0] = 01 low, 10 mid, 11 high
alter vpreset0 dc = $supply
alter vpreset1 dc = 0
op
let low = v(vctrl)
let low_vcp = v(vcp)
set low = "$&low"
set low_vcp = "$&low_vcp"
alter vpreset0 dc = 0
alter vpreset1 dc = $supply
op
let mid = v(vctrl)
let mid_vcp = v(vcp)
set mid = "$&mid"
set mid_vcp = "$&mid_vcp"
alter vpreset0 dc = $supply
alter vpreset1 dc = $supply
op
let high = v(vctrl)
let high_vcp = v(vcp)
set high = "$&high"
set high_vcp = "$&high_vcp"

* FIGURES
* Targets are 0.25, 0.325 and 0.40 V at 0.70 V, scaled with the supply.
let scale = $supply/0.7
let low_error = 100*($low/(0.25*scale) - 1)
let mid_error = 100*($mid/(0.325*scale) - 1)
let high_error = 100*($high/(0.40*scale) - 1)
let span_error = 100*(($high - $low)/(0.15*scale) - 1)
echo "supply_v = $supply"
echo "preset_low_v = $low"
echo "preset_mid_v = $mid"
echo "preset_high_v = $high"
echo "preset_low_vcp_v = $low_vcp"
echo "preset_mid_vcp_v = $mid_vcp"
echo "preset_high_vcp_v = $high_vcp"
echo "preset_low_error_pct = $&low_error"
echo "preset_mid_error_pct = $&mid_error"
echo "preset_high_error_pct = $&high_error"
echo "preset_span_error_pct = $&span_error"
echo "preset_done = 1"
.endc
.end
