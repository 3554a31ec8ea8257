.subckt vctrl_preset preset0 preset1 vcp vc1 vdd vss

* DECODE
Ni0_p p0b preset0 vdd vdd pmos_lvt l=20n nfin=1 $ static
Ni0_n p0b preset0 vss vss nmos_lvt l=20n nfin=1 $ static
Ni1_p p1b preset1 vdd vdd pmos_lvt l=20n nfin=1 $ static
Ni1_n p1b preset1 vss vss nmos_lvt l=20n nfin=1 $ static
* on = nand(p0b, p1b)
Non_p1 on p0b vdd vdd pmos_lvt l=20n nfin=1 $ static
Non_p2 on p1b vdd vdd pmos_lvt l=20n nfin=1 $ static
Non_n1 on p0b on_n vss nmos_lvt l=20n nfin=1 $ static
Non_n2 on_n p1b vss vss nmos_lvt l=20n nfin=1 $ static
Noi_p on_b on vdd vdd pmos_lvt l=20n nfin=1 $ static
Noi_n on_b on vss vss nmos_lvt l=20n nfin=1 $ static
* low = nor(preset1, p0b)
Nlo_p1 lo_p preset1 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nlo_p2 low p0b lo_p vdd pmos_lvt l=20n nfin=1 $ static
Nlo_n1 low preset1 vss vss nmos_lvt l=20n nfin=1 $ static
Nlo_n2 low p0b vss vss nmos_lvt l=20n nfin=1 $ static
Nloi_p low_b low vdd vdd pmos_lvt l=20n nfin=1 $ static
Nloi_n low_b low vss vss nmos_lvt l=20n nfin=1 $ static
* mid = nor(preset0, p1b)
Nmi_p1 mi_p preset0 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nmi_p2 mid p1b mi_p vdd pmos_lvt l=20n nfin=1 $ static
Nmi_n1 mid preset0 vss vss nmos_lvt l=20n nfin=1 $ static
Nmi_n2 mid p1b vss vss nmos_lvt l=20n nfin=1 $ static
Nmii_p mid_b mid vdd vdd pmos_lvt l=20n nfin=1 $ static
Nmii_n mid_b mid vss vss nmos_lvt l=20n nfin=1 $ static
* high = nor(p0b, p1b)
Nhi_p1 hi_p p0b vdd vdd pmos_lvt l=20n nfin=1 $ static
Nhi_p2 high p1b hi_p vdd pmos_lvt l=20n nfin=1 $ static
Nhi_n1 high p0b vss vss nmos_lvt l=20n nfin=1 $ static
Nhi_n2 high p1b vss vss nmos_lvt l=20n nfin=1 $ static
Nhii_p high_b high vdd vdd pmos_lvt l=20n nfin=1 $ static
Nhii_n high_b high vss vss nmos_lvt l=20n nfin=1 $ static

* DIVIDER
* The string draws about 620 uA while a code is set, so that its mid tap (about 280 Ohm) can charge
* C1 within 0.1 us. The end switches are a 3% share of the string, because their resistance does not
* follow res_scale and a 10% share moved the span by 6.8% at ss, 105 C, with res_scale 0.8.
Nd_top d_top on_b vdd vdd pmos_lvt l=20n nfin=480 $ about 16 Ohm, scaled from 210 Ohm at 36 fins
Rd3 d_top tap_high {RD3*res_scale}
Rd2 tap_high tap_mid {RD2*res_scale}
Rd1 tap_mid tap_low {RD1*res_scale}
Rd0 tap_low d_bot {RD0*res_scale}
Nd_bot d_bot on vss vss nmos_lvt l=20n nfin=360 $ about 16 Ohm, scaled from 240 Ohm at 24 fins
.param RD0=388 RD1=121.3 RD2=121.3 RD3=469

* OFF-STATE HOLD
* With no code set, these hold the string near half supply instead of letting the end switches' leakage
* float it to a rail. The output switches then see their gates reverse biased and little drain voltage,
* which keeps the lvt vc1 switches' leakage into the filter near zero at 105 C. At 1 MOhm the end
* switches still pulled the string to 0.59 V at ss and the filter took 29 nA. They draw 3.5 uA always.
Rk_top d_top vdd {100k*res_scale}
Rk_bot d_bot vss {100k*res_scale}

* OUTPUT SWITCHES TO VCP
Nsl_n tap_low low vcp vss nmos_rvt l=40n nfin=12 $ rvt l40 against leakage
Nsl_p tap_low low_b vcp vdd pmos_rvt l=40n nfin=12 $ rvt l40 against leakage
Nsm_n tap_mid mid vcp vss nmos_rvt l=40n nfin=12 $ about 1.2 kOhm with its pair
Nsm_p tap_mid mid_b vcp vdd pmos_rvt l=40n nfin=12 $ about 1.2 kOhm with its pair
Nsh_n tap_high high vcp vss nmos_rvt l=40n nfin=12 $ rvt l40 against leakage
Nsh_p tap_high high_b vcp vdd pmos_rvt l=40n nfin=12 $ rvt l40 against leakage

* OUTPUT SWITCHES TO VC1
* C1 settles through these. rvt l40 at 96 fins took 132 ns at ss, -20 C from the low to the high
* preset, so they are lvt l20.
Ncl_n tap_low low vc1 vss nmos_lvt l=20n nfin=48 $ settling at ss, -20 C
Ncl_p tap_low low_b vc1 vdd pmos_lvt l=20n nfin=48 $ settling at ss, -20 C
Ncm_n tap_mid mid vc1 vss nmos_lvt l=20n nfin=48 $ settling at ss, -20 C
Ncm_p tap_mid mid_b vc1 vdd pmos_lvt l=20n nfin=48 $ settling at ss, -20 C
Nch_n tap_high high vc1 vss nmos_lvt l=20n nfin=48 $ settling at ss, -20 C
Nch_p tap_high high_b vc1 vdd pmos_lvt l=20n nfin=48 $ settling at ss, -20 C

* WIRE LOAD
Cw1 p0b vss {0.15f*cap_scale}
Cw2 p1b vss {0.15f*cap_scale}
Cw3 on vss {0.15f*cap_scale}
Cw4 on_n vss {0.15f*cap_scale}
Cw5 on_b vss {0.15f*cap_scale}
Cw6 lo_p vss {0.15f*cap_scale}
Cw7 low vss {0.15f*cap_scale}
Cw8 low_b vss {0.15f*cap_scale}
Cw9 mi_p vss {0.15f*cap_scale}
Cw10 mid vss {0.15f*cap_scale}
Cw11 mid_b vss {0.15f*cap_scale}
Cw12 hi_p vss {0.15f*cap_scale}
Cw13 high vss {0.15f*cap_scale}
Cw14 high_b vss {0.15f*cap_scale}
Cw15 d_top vss {0.15f*cap_scale}
Cw16 tap_high vss {0.15f*cap_scale}
Cw17 tap_mid vss {0.15f*cap_scale}
Cw18 tap_low vss {0.15f*cap_scale}
Cw19 d_bot vss {0.15f*cap_scale}
.ends
