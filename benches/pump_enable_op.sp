pump enable start: operating point of the idle pump and its bias with the filter nodes held at 0.33 V
.include @HEADER@
.include @ROOT@/spice/charge_pump.sp
.include @ROOT@/spice/cp_bias.sp

* SUPPLY AND STATIC CONTROLS
* The detector's idle outputs are static inputs here, as in the loop bench's own bias solution.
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

* PUMP AND BIAS
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
xpump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp vc1 vdd 0 charge_pump
vhold_vcp vcp 0 0.33
vhold_vc1 vc1 0 0.33

.options rshunt=1e10
.control
op
print all
.endc
.end
