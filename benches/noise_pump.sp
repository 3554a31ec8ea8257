pump output current noise with both sources on, as in the reset pulse, into a held vcp
.include @HEADER@
.include @NETLIST@

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
rbias_en vdd bias_en 10k
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
cw_pbias pbias 0 {1f*cap_scale}
cw_nbias nbias 0 {1f*cap_scale}
cw_refbias refbias 0 {1f*cap_scale}
cw_flagbias flagbias 0 {1f*cap_scale}

* SWITCHES AND TRIM
* Ideal levels on the switch gates and the trim, so that only the pump and its bias are noisy. Both
* output switches are on and both dump switches off, the state of the reset pulse. Trim 8 is the default.
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vpump_en pump_en 0 {vdd}
vpump_kick pump_kick 0 0

* PUMP INTO HELD FILTER NODES
* vcp and the kick node sit at the mid preset. The holding source's current is the output current,
* read through a unit transresistance.
xcharge_pump up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias vcp kick vdd 0 charge_pump
vhold vcp 0 {0.325*vdd/0.70}
vkick kick 0 {0.325*vdd/0.70} ac 1
hsense sense 0 vhold 1

.options rshunt=1e9
.include @NODESET@

.control
set noaskquit
op
let current = i(vhold)
echo "CURRENT $&current"
destroy all
noise v(sense) vkick dec 2 1e4 1e9
setplot noise1
let density = onoise_spectrum^2
echo "PUMP $&density"
.endc
.end
