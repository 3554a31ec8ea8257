.subckt loop_filter vcp vc1 vctrl vss
R1 vcp vc1 {5k*res_scale}
C1 vc1 vss {40p*cap_scale}
C2 vcp vss {1.0p*cap_scale}
R2 vcp vctrl {5k*res_scale}
C3 vctrl vss {0.5p*cap_scale}
.ends
