edge slews of the reference path, the injector, the replica path, the retimer and the detector inputs
.include @HEADER@
.include @NETLIST@
.include @PFD_CORE@

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0.15n 20p 20p 2n 4n)
Nk1n k1 src 0 0 nmos_rvt l=20n nfin=3
Nk1p k1 src vdd vdd pmos_rvt l=20n nfin=3
Nk2n ref_in k1 0 0 nmos_rvt l=20n nfin=3
Nk2p ref_in k1 vdd vdd pmos_rvt l=20n nfin=3
rbias_en vdd bias_en 10k
xbias bias_en pbias nbias refbias flagbias vdd 0 cp_bias
cw_pbias pbias 0 {1f*cap_scale}
cw_nbias nbias 0 {1f*cap_scale}
cw_refbias refbias 0 {1f*cap_scale}
cw_flagbias flagbias 0 {1f*cap_scale}
xref_buffer ref_in refbias ref_inj ref_buf vdd 0 ref_buffer
cw_ref_inj ref_inj 0 {1f*cap_scale*wire_scale}
cw_ref_buf ref_buf 0 {1f*cap_scale}

* REPLICA PATH INTO THE DETECTOR
vctrl vctrl_src 0 @VCTRL@
rctrl vctrl_src vctrl 10k
vb0 bs0 0 {vdd*(@BAND@-2*floor(@BAND@/2))}
vb1 bs1 0 {vdd*(floor(@BAND@/2)-2*floor(@BAND@/4))}
vb2 bs2 0 {vdd*(floor(@BAND@/4)-2*floor(@BAND@/8))}
vb3 bs3 0 {vdd*(floor(@BAND@/8)-2*floor(@BAND@/16))}
vb4 bs4 0 {vdd*floor(@BAND@/16)}
rb0 bs0 band0 10k
rb1 bs1 band1 10k
rb2 bs2 band2 10k
rb3 bs3 band3 10k
rb4 bs4 band4 10k
xref_delay ref_buf refbias vctrl band0 band1 band2 band3 band4 ref_pfd vdd 0 ref_delay
cw_ref_pfd ref_pfd 0 {1f*cap_scale}
* The detector without its phase-lock flag, whose flops leave the operating point to gmin stepping.
* The flag loads only up and dn, not the input stages read here.
ren_pump vdd pump_en 10k
xpfd ref_pfd div_pfd pump_en up upb dn dnb phase_lock flagbias vdd 0 pfd_core
cw_up up 0 {1f*cap_scale}
cw_upb upb 0 {1f*cap_scale}
cw_dn dn 0 {1f*cap_scale}
cw_dnb dnb 0 {1f*cap_scale}
cw_phase_lock phase_lock 0 {1f*cap_scale}

* INJECTOR ON A RING NODE LOAD
* n1 is a capacitor near the ring node's with a pull-up for its DC level, because only the pulse gate's
* edge is read here.
ren_inj vdd inj_en 10k
xinjector ref_inj inj_en refbias n1 inj_seen vdd 0 injector
cw_inj_seen inj_seen 0 {1f*cap_scale*wire_scale}
cring n1 0 {400f*cap_scale}
rring n1 vdd 1k

* RETIMER
* The clock is one rising n2 edge of the free-running ring at this band and vctrl, taken from the
* ring run and given through 100 Ohm, about the output resistance of a ring stage at mid swing. The
* data input follows the reference and is high well before it.
vclock clock_source 0 pwl(@CLOCK@)
rclock clock_source n2 100
cw_n2 n2 0 {1f*cap_scale*wire_scale}
Nk3n k3 src 0 0 nmos_rvt l=20n nfin=3
Nk3p k3 src vdd vdd pmos_rvt l=20n nfin=3
Nk4n div k3 0 0 nmos_rvt l=20n nfin=3
Nk4p div k3 vdd vdd pmos_rvt l=20n nfin=3
xretimer div n2 div_pfd div_clk vdd 0 retimer
cw_div div 0 {1f*cap_scale}
cw_div_pfd div_pfd 0 {1f*cap_scale}
cw_div_clk div_clk 0 {1f*cap_scale}

.options method=trap rshunt=1e9
.ic v(k1)={vdd} v(ref_in)=0
.nodeset v(xbias.core_p)=0.5 v(xbias.core_g)=0.32 v(xbias.core_d)=0.49 v(nbias)=0.28 v(pbias)=0.36 v(refbias)=0.18 v(xref_buffer.pmir)=0.48

* IDLE STATE
* Both detector sides armed, as the pump balance deck starts, and the retimer output high from the
* cycles before.
.ic v(xpfd.ra)={vdd} v(xpfd.rb)={vdd} v(xpfd.da)={vdd} v(xpfd.db)={vdd} v(up)=0 v(dn)=0 v(xpfd.rst)=0
.ic v(xretimer.qb)={vdd} v(div_pfd)=0
.nodeset v(xpfd.rak)=0 v(xpfd.dak)=0 v(xpfd.ra_p)={vdd} v(xpfd.da_p)={vdd} v(upb)={vdd} v(dnb)={vdd}
.nodeset v(xpfd.both)=0 v(xpfd.dl1)={vdd} v(xpfd.dl2)=0 v(xpfd.dl3)={vdd} v(xpfd.dl4)=0 v(xpfd.dl5)={vdd}
.nodeset v(xpfd.dl6)=0 v(xpfd.dl7)={vdd}

.control
set noaskquit
tran 1p 0.6n 0 1p
let reached = time[length(time)-1]
echo "end_time_reached = $&reached"
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ @NODES@
.endc
.end
