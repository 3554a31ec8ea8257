* Reference input buffer with separate injector and detector outputs
.subckt ref_buffer ref_in refbias ref_inj ref_pfd vdd vss

* INPUT STAGE
Nin_n refb ref_in vss vss nmos_rvt l=20n nfin=6 $ drives the four switches' 48 fins, whose gate edge set the ss edges at 4 fins
Nin_p refb ref_in vdd vdd pmos_rvt l=20n nfin=6 $ equal to the n side
Cw_refb refb vss {0.15f*cap_scale}

* OUTPUT BIAS
* The output edges are set by starved sources that mirror cp_bias, so that they follow Vgs/R over
* corners, where a plain inverter's edge into the 1.4 fF load moves by 2.7 times from ff to ss.
Nmp pmir refbias vss vss nmos_slvt l=20n nfin=4 $ copies the rail's 2.75 uA into the p diode
Npd pmir pmir vdd vdd pmos_slvt l=20n nfin=2 $ diode of the p sources, rise and fall equal within 1.2 ps at tt
Cpmir pmir vdd {10f*cap_scale} $ holds the diode against the sources' drain coupling
Cw_pmir pmir vss {0.15f*cap_scale}

* INJECTOR BRANCH
Ninj_n ref_inj refb inj_sn vss nmos_slvt l=20n nfin=10 $ switch, wide enough that the source alone sets the edge at ss
Ninj_sn inj_sn refbias vss vss nmos_slvt l=20n nfin=154 $ starved source, 16.5 to 27 ps fall over corners and crossings (buffer bench)
Ninj_p ref_inj refb inj_sp vdd pmos_slvt l=20n nfin=14 $ switch, as the n side
Ninj_sp inj_sp pmir vdd vdd pmos_slvt l=20n nfin=78 $ starved source, rise within 1.2 ps of the fall
Nlc_inj_n lc_inj ref_inj vss vss nmos_lvt l=20n nfin=30 $ gate load that cap_scale does not move, so the edge spreads as Vgs/R and not R times C
Nlc_inj_p lc_inj ref_inj vdd vdd pmos_lvt l=20n nfin=30 $ as the n side
Cw_lc_inj lc_inj vss {0.15f*cap_scale}
Cw_inj_sn inj_sn vss {0.15f*cap_scale}
Cw_inj_sp inj_sp vss {0.15f*cap_scale}

* DETECTOR BRANCH
Npfd_n ref_pfd refb pfd_sn vss nmos_slvt l=20n nfin=10 $ twin of the injector branch
Npfd_sn pfd_sn refbias vss vss nmos_slvt l=20n nfin=154 $ twin of the injector branch
Npfd_p ref_pfd refb pfd_sp vdd pmos_slvt l=20n nfin=14 $ twin of the injector branch
Npfd_sp pfd_sp pmir vdd vdd pmos_slvt l=20n nfin=78 $ twin of the injector branch
Nlc_pfd_n lc_pfd ref_pfd vss vss nmos_lvt l=20n nfin=30 $ twin of the injector branch
Nlc_pfd_p lc_pfd ref_pfd vdd vdd pmos_lvt l=20n nfin=30 $ twin of the injector branch
Cw_lc_pfd lc_pfd vss {0.15f*cap_scale}
Cw_pfd_sn pfd_sn vss {0.15f*cap_scale}
Cw_pfd_sp pfd_sp vss {0.15f*cap_scale}

.ends ref_buffer
