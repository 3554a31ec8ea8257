model bench pump currents: up and down copies at every trim code over the vctrl window
.include @HEADER@
.include @NETLIST@

* SUPPLY AND STATIC CONTROLS
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
rbias high bias_en 10k
ron high pump_on 10k
rkick 0 pump_kick 10k
* The trim code and the vctrl point are swept as two dc sources, so that each point starts from the
* last. The trim bits and vcp follow them through behavioural sources.
vcode code 0 8
vpoint point 0 0
btrim0 trim0_src 0 v={vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
btrim1 trim1_src 0 v={vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
btrim2 trim2_src 0 v={vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
btrim3 trim3_src 0 v={vdd}*floor(floor(v(code)+0.5)/8)
rtrim0 trim0_src trim0 10k
rtrim1 trim1_src trim1 10k
rtrim2 trim2_src trim2 10k
rtrim3 trim3_src trim3 10k
rhigh high in_high 10k
rlow 0 in_low 10k
bsweep vcp 0 v=pwl(v(point), @POINT_TABLE@)

* UP COPY
* up high and upb low turn the up switches on, and dn low and dnb high keep the down switches off.
xbias_up bias_en pbias_up nbias_up refbias_up flagbias_up vdd 0 cp_bias
xpump_up in_high in_low in_low in_high pump_on pump_kick trim0 trim1 trim2 trim3 pbias_up nbias_up out_up kick_up vdd 0 charge_pump
vout_up out_up vcp 0
vkick_up kick_up vcp 0
cw_pbias_up pbias_up 0 {1f*cap_scale}
cw_nbias_up nbias_up 0 {1f*cap_scale}

* DOWN COPY
xbias_dn bias_en pbias_dn nbias_dn refbias_dn flagbias_dn vdd 0 cp_bias
xpump_dn in_low in_high in_high in_low pump_on pump_kick trim0 trim1 trim2 trim3 pbias_dn nbias_dn out_dn kick_dn vdd 0 charge_pump
vout_dn out_dn vcp 0
vkick_dn kick_dn vcp 0
cw_pbias_dn pbias_dn 0 {1f*cap_scale}
cw_nbias_dn nbias_dn 0 {1f*cap_scale}

.options rshunt=1e12
.csparam supply={vdd}

.control
set noaskquit

* TRIM CODES AND VCTRL POINTS
* Currents are magnitudes. The up copy sources into vcp and the down copy sinks from it.
dc vpoint 0 @LAST_POINT@ 1 vcode 1 15 1
let up = i(vout_up)
let dn = -i(vout_dn)
let points = @LAST_POINT@ + 1
let k = 0
while k < length(up)
  let trim = floor(k/points) + 1
  let vcp_level = v(vcp)[k]
  let up_k = up[k]
  let dn_k = dn[k]
  echo "icp $&trim $&vcp_level $&up_k $&dn_k"
  let k = k + 1
end
echo "pump_done = 1"
.endc
.end
