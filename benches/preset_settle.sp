vctrl preset settling: filter from a lock point to the mid preset, and from the low to the high preset
.include @HEADER@
.include @ROOT@/spice/vctrl_preset.sp
.include @ROOT@/spice/charge_pump.sp
.include @ROOT@/spice/cp_bias.sp
.include @ROOT@/spice/loop_filter.sp

* CASE
* tools/crossings.sh gives start_code and final_code (preset[1:0] as 0 to 3) and start_offset on the command
* line. The filter starts at the start code's preset plus the offset (code 0 at the mid preset plus the
* offset), and the code changes at 20 ns.
.param code_at=20n
.param p0_start={vdd*(start_code==1 || start_code==3)} p1_start={vdd*(start_code>=2)}
.param p0_final={vdd*(final_code==1 || final_code==3)} p1_final={vdd*(final_code>=2)}
.param vstart={(start_code==1 ? 0.25 : start_code==3 ? 0.40 : 0.325)*vdd/0.7 + start_offset}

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
vpreset0 preset0_src 0 pwl(0 {p0_start} {code_at} {p0_start} {code_at+100p} {p0_final})
vpreset1 preset1_src 0 pwl(0 {p1_start} {code_at} {p1_start} {code_at+100p} {p1_final})
rpreset0 preset0_src preset0 10k
rpreset1 preset1_src preset1 10k

* BLOCKS
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
xpump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp vc1 vdd 0 charge_pump
xpreset preset0 preset1 vcp vc1 vdd 0 vctrl_preset
xfilter vcp vc1 vctrl 0 loop_filter
* Second preset block, static at the final code, whose output gives the final value
vfinal0 final0_src 0 {p0_final}
vfinal1 final1_src 0 {p1_final}
rfinal0 final0_src final0 10k
rfinal1 final1_src final1 10k
xfinal final0 final1 final_vcp final_vcp vdd 0 vctrl_preset
cfinal final_vcp 0 {1f*cap_scale}
* The ring's vctrl gate load, three footers of 180 fins and the 8-fin bias replica
Nvctrl_load 0 vctrl 0 0 nmos_lvt l=40n nfin=548

* WIRE LOADS BETWEEN BLOCKS
cw_vcp vcp 0 {1f*cap_scale}
cw_vc1 vc1 0 {1f*cap_scale}
cw_vctrl vctrl 0 {1f*cap_scale}
cw_pbias pbias 0 {1f*cap_scale}
cw_nbias nbias 0 {1f*cap_scale}
cw_pump_en pump_en 0 {1f*cap_scale}
cw_pump_kick pump_kick 0 {1f*cap_scale}
cw_trim0 trim0 0 {1f*cap_scale}
cw_trim1 trim1 0 {1f*cap_scale}
cw_trim2 trim2 0 {1f*cap_scale}
cw_trim3 trim3 0 {1f*cap_scale}
cw_up up 0 {1f*cap_scale}
cw_upb upb 0 {1f*cap_scale}
cw_dn dn 0 {1f*cap_scale}
cw_dnb dnb 0 {1f*cap_scale}
cw_bias_en bias_en 0 {1f*cap_scale}
cw_preset0 preset0 0 {1f*cap_scale}
cw_preset1 preset1 0 {1f*cap_scale}

* START HOLD
* The filter is held at the start value for the operating point and released at 5 ns, 15 ns before the
* code changes. With no code set vcp hangs on leakage alone, which gives no operating point.
vhold_value hold_value 0 {vstart}
vrelease release 0 pwl(0 1 5n 1 5.1n 0)
shold_vcp vcp hold_value release 0 hold_switch
shold_vc1 vc1 hold_value release 0 hold_switch
shold_vctrl vctrl hold_value release 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* STEP GUARD
* Runs stopped with a time step too small 7.5 ps after the code edge at tt and ff, at step limits of
* 50 ps to 0.5 ns, before any node had moved by 15 mV. Corners of this source around the edge let them
* run, as the pump bench's guard does around its reference edges.
vguard guard 0 pwl(0 0 {code_at-20p} 0 {code_at-10p} 1 {code_at} 0 {code_at+5p} 1 {code_at+10p} 0
+ {code_at+20p} 1 {code_at+40p} 0 {code_at+70p} 1 {code_at+100p} 0 {code_at+150p} 1 {code_at+250p} 0
+ {code_at+500p} 1 {code_at+1n} 0)
rguard guard 0 1k
.options rshunt=1e12

.control
set noaskquit
set numdgt=15
tran 1p 420n 0 50p

* FIGURES
* Half a count is 1/128 of the frequency. At the steepest Kvco/f above the mid preset, 1.29 per volt
* (ss, -20 C, band 16 near 0.375 V), that is 6.06 mV of vctrl.
let tolerance = 6.06e-3
let final = v(final_vcp)[length(v(final_vcp)) - 1]
let error = abs(v(vctrl) - final)
meas tran start_v find v(vctrl) at=19.9n
meas tran last_out when error=tolerance cross=last
let settle = last_out - 20e-9
let settle_ns = settle*1e9
let end_error_mv = 1e3*(v(vctrl)[length(v(vctrl)) - 1] - final)
* A run that ends outside the band reads 1000 ns, since its last crossing is where it left.
if abs(end_error_mv) >= 1e3*tolerance
  let settle_ns = 1000
end
* Tap sag, the largest move of a tap from its final value while C1 charges
let sag_mv = 0
foreach tap tap_low tap_mid tap_high
  meas tran tap_end find v(xpreset.$tap) at=419n
  meas tran tap_max max v(xpreset.$tap) from=22n to=420n
  meas tran tap_min min v(xpreset.$tap) from=22n to=420n
  let sag_mv = max(sag_mv, max(1e3*(tap_max - tap_end), 1e3*(tap_end - tap_min)))
end
echo "supply_v = $&@vdd[dc]"
echo "final_v = $&final"
echo "start_v = $&start_v"
echo "settle_ns = $&settle_ns"
echo "end_error_mv = $&end_error_mv"
echo "tap_sag_mv = $&sag_mv"
echo "settle_done = 1"
.endc
.end
