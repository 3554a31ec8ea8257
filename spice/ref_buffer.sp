* Reference input buffer with separate injector and detector outputs
.subckt ref_buffer ref_in ref_inj ref_pfd vdd vss

* INPUT STAGE
Nin_n refb ref_in vss vss nmos_rvt l=20n nfin=2 $ 217 aF on the kit driver, FO2 into the two branches (inverter table)
Nin_p refb ref_in vdd vdd pmos_rvt l=20n nfin=2 $ equal to the n side
Cw_refb refb vss {0.15f*cap_scale}

* OUTPUT BIAS
* The output edges are set by starved sources near the zero temperature coefficient point of slvt,
* because a plain inverter's edge into the 1.4 fF load moves by 2.7 times from ff to ss.
Rn_top vdd nbias {77k*res_scale}
Rn_bot nbias vss {23k*res_scale}
Rp_top vdd pbias {30k*res_scale}
Rp_bot pbias vss {70k*res_scale}
Cnbias nbias vss {20f*cap_scale}
Cpbias pbias vdd {20f*cap_scale}

* INJECTOR BRANCH
Ninj_n ref_inj refb inj_sn vss nmos_slvt l=20n nfin=4 $ switch, stronger than its source
Ninj_sn inj_sn nbias vss vss nmos_slvt l=20n nfin=80 $ starved source, 18 to 24 ps fall into 1.4 fF over corners
Ninj_p ref_inj refb inj_sp vdd pmos_slvt l=20n nfin=4 $ switch
Ninj_sp inj_sp pbias vdd vdd pmos_slvt l=20n nfin=40 $ starved source, 16 to 22 ps rise into 1.4 fF over corners
Cw_inj_sn inj_sn vss {0.15f*cap_scale}
Cw_inj_sp inj_sp vss {0.15f*cap_scale}

* DETECTOR BRANCH
Npfd_n ref_pfd refb pfd_sn vss nmos_slvt l=20n nfin=4 $ twin of the injector branch
Npfd_sn pfd_sn nbias vss vss nmos_slvt l=20n nfin=80 $ twin of the injector branch
Npfd_p ref_pfd refb pfd_sp vdd pmos_slvt l=20n nfin=4 $ twin of the injector branch
Npfd_sp pfd_sp pbias vdd vdd pmos_slvt l=20n nfin=40 $ twin of the injector branch
Cw_pfd_sn pfd_sn vss {0.15f*cap_scale}
Cw_pfd_sp pfd_sp vss {0.15f*cap_scale}

.ends ref_buffer
