power-up of cp_bias, the pump and the reference path's source: supply ramp, bias_en later, currents into held outputs
.include @HEADER@
.include @ROOT@/spice/pfd.sp
.include @ROOT@/spice/charge_pump.sp
.include @ROOT@/spice/cp_bias.sp

* The script sets vcp, the supply ramp time (ramp), the start and rise time of bias_en (bias_at,
* bias_edge) and the detector edge (edge_at) on the command line.

.subckt kit_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3
Np y a vdd vdd pmos_rvt l=20n nfin=3
.ends kit_inv

* SUPPLY AND STATIC CONTROLS
vdd vdd 0 pwl(0 0 {ramp} {vdd})
rpump vdd pump_en 10k
rkick 0 pump_kick 10k
rtrim0 0 trim0 10k
rtrim1 0 trim1 10k
rtrim2 0 trim2 10k
rtrim3 vdd trim3 10k
vbias_en bias_en_src 0 pwl(0 0 {bias_at} 0 {bias_at+bias_edge} {vdd})
rbias_en bias_en_src bias_en 10k

* HELD OUTPUT
* The pump output and the kick node are held at vcp, which rises with the supply as the presets do.
vout_up out_up 0 pwl(0 0 {ramp} {vcp})
vout_dn out_dn 0 pwl(0 0 {ramp} {vcp})
vkick kick 0 pwl(0 0 {ramp} {vcp})

* DETECTOR EDGES
* One rising edge on ref of the up copy and on div of the down copy. The detector then holds
* up (or dn) high and the other low, so each copy steers one polarity into its held output.
vedge edge_src 0 pwl(0 0 {edge_at} 0 {edge_at+20p} {vdd})
vlow low_src 0 0
xedge1 edge_src edge_mid vdd 0 kit_inv
xedge2 edge_mid edge vdd 0 kit_inv
xlow1 low_src low_mid vdd 0 kit_inv
xlow2 low_mid low vdd 0 kit_inv

* UP COPY
* Each copy has its own bias, so that every bias drives one pump as in the core.
xbias_up bias_en pbias_up nbias_up refbias_up flagbias_up vdd 0 cp_bias
xpfd_up edge low pump_en up_u upb_u dn_u dnb_u phase_lock_u flagbias_up vdd 0 pfd
xpump_up up_u upb_u dn_u dnb_u pump_en pump_kick trim0 trim1 trim2 trim3 pbias_up nbias_up out_up kick vdd 0 charge_pump

* DOWN COPY
xbias_dn bias_en pbias_dn nbias_dn refbias_dn flagbias_dn vdd 0 cp_bias
xpfd_dn low edge pump_en up_d upb_d dn_d dnb_d phase_lock_d flagbias_dn vdd 0 pfd
xpump_dn up_d upb_d dn_d dnb_d pump_en pump_kick trim0 trim1 trim2 trim3 pbias_dn nbias_dn out_dn kick vdd 0 charge_pump

* REFERENCE PATH SOURCE
* One copy of ref_buffer's n source on the up copy's rail, its drain held at half supply.
vref_probe ref_probe 0 pwl(0 0 {ramp} {vdd/2})
Nref_probe ref_probe refbias_up 0 0 nmos_slvt l=20n nfin=154
cw17 refbias_up 0 {1f*cap_scale}
cw18 refbias_dn 0 {1f*cap_scale}

* WIRE LOADS BETWEEN BLOCKS
cw1 pbias_up 0 {1f*cap_scale}
cw2 nbias_up 0 {1f*cap_scale}
cw3 up_u 0 {1f*cap_scale}
cw4 upb_u 0 {1f*cap_scale}
cw5 dn_u 0 {1f*cap_scale}
cw6 dnb_u 0 {1f*cap_scale}
cw7 pbias_dn 0 {1f*cap_scale}
cw8 nbias_dn 0 {1f*cap_scale}
cw9 up_d 0 {1f*cap_scale}
cw10 upb_d 0 {1f*cap_scale}
cw11 dn_d 0 {1f*cap_scale}
cw12 dnb_d 0 {1f*cap_scale}
cw13 edge 0 {1f*cap_scale}
cw14 low 0 {1f*cap_scale}
cw15 pump_en 0 {1f*cap_scale}
cw16 bias_en 0 {1f*cap_scale}
cw19 phase_lock_u 0 {1f+1f*cap_scale}
cw20 phase_lock_d 0 {1f+1f*cap_scale}

* The run starts from the solved point at zero supply, so every node starts at 0 V. Steps of 10 ps
* lose convergence on the detector edge at ff and -20 C, so the step is held at 5 ps throughout.
.options method=trap rshunt=1e12

.control
set noaskquit
set numdgt=15
tran 5p 400n 0 5p
let time_end = time[length(time)-1]
echo "end_time_reached = $&time_end"
let i_up = i(vout_up)
let i_dn = -i(vout_dn)
let i_ref = -i(vref_probe)
set wr_singlescale
set wr_vecnames
wrdata currents.txt i_up i_dn v(xpump_dn.nb_adj) v(xbias_up.start) v(pbias_up) v(nbias_up) i_ref
.endc
.end
