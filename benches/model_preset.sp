model bench presets: low, mid and high presets into the filter and the disabled pump, and the filter's values
.include @HEADER@
.include @NETLIST@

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
.csparam res_scale_value={res_scale}
.csparam cap_scale_value={cap_scale}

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
echo "supply_v = $supply"
echo "res_scale = $&res_scale_value"
echo "cap_scale = $&cap_scale_value"
echo "preset_low_v = $low"
echo "preset_mid_v = $mid"
echo "preset_high_v = $high"
echo "preset_low_vcp_v = $low_vcp"
echo "preset_mid_vcp_v = $mid_vcp"
echo "preset_high_vcp_v = $high_vcp"

* FILTER
* The values as the netlist gives them at this corner, passive scales included
let r1 = @r.xfilter.r1[resistance]
let c1 = @c.xfilter.c1[capacitance]
let c2 = @c.xfilter.c2[capacitance]
let r2 = @r.xfilter.r2[resistance]
let c3 = @c.xfilter.c3[capacitance]
echo "filter = $&r1 $&c1 $&c2 $&r2 $&c3"
echo "preset_done = 1"
.endc
.end
