.subckt vctrl_monitor vc1 mon_clk bias_en vc_low vc_high vdd vss

* CLOCK AND ENABLE
* bias_en low holds both latches in reset and clears both flags.
Nen_p bias_b bias_en vdd vdd pmos_lvt l=20n nfin=1 $ static
Nen_n bias_b bias_en vss vss nmos_lvt l=20n nfin=1 $ static
Nck_p1 clk_b mon_clk vdd vdd pmos_lvt l=20n nfin=2 $ nand of mon_clk and bias_en
Nck_p2 clk_b bias_en vdd vdd pmos_lvt l=20n nfin=2 $ nand
Nck_n1 clk_b mon_clk ck_n vss nmos_lvt l=20n nfin=2 $ nand stack
Nck_n2 ck_n bias_en vss vss nmos_lvt l=20n nfin=2 $ nand stack
Nck_p clk clk_b vdd vdd pmos_lvt l=20n nfin=4 $ two tails and eight reset gates, FO4 (inverter table)
Nck_n clk clk_b vss vss nmos_lvt l=20n nfin=4 $ as the pmos

* THRESHOLD LADDER
* The taps sit at 0.475 and 0.625 of the supply. The switch is at the top, so that the taps fall to vss
* with the ladder off. Its resistance does not follow res_scale, and at 16 fins it is under 0.1% of
* the string.
Nlad_sw lad_top bias_b vdd vdd pmos_lvt l=20n nfin=16 $ about 0.6 kOhm against 1 MOhm
Rlad_top lad_top tap_high {RTOP*res_scale}
Rlad_mid tap_high tap_low {RMID*res_scale}
Rlad_bot tap_low vss {RBOT*res_scale}
.param RTOP=375k RMID=150k RBOT=475k
* Tap filter against the preamplifier gates' coupling, 0.25 us with the string
Ctap_low tap_low vss {1p*cap_scale}
Ctap_high tap_high vss {1p*cap_scale}

* PREAMPLIFIER BIAS
* The preamplifiers run all the time, so that their input pairs keep one operating point and take no
* channel charge from vc1 at a sample. A latch straight on vc1 with its pair sized for offset moved vc1
* by 0.28 mV a decision. The loads are resistors, which carry no mismatch, and follow the bias resistor,
* so the load drop (about 0.25 V) holds over the corners. A larger drop put the high pair, whose tail
* sits near 0.3 V, in triode. The pairs run in weak inversion (gm/ID near 28 in the gm/ID tables), so
* the gain is about 8.
Npre_sw pre_top bias_b vdd vdd pmos_lvt l=20n nfin=2 $ switch, 1.6 uA
Rpre_bias pre_top nbias {RBIAS*res_scale}
Npre_d nbias nbias vss vss nmos_lvt l=160n nfin=4 $ diode, l160 for the mirror's output resistance
.param RBIAS=800k RLOAD=900k

* LOW PREAMPLIFIER, FLAG WHEN VC1 IS BELOW TAP_LOW
Nloa1 lo_ox tap_low lo_ptail vss nmos_slvt l=640n nfin=40 $ offset, 1280 fin-lengths, 0.99 mV sigma for the pair; slvt for tail headroom at 0.32 V
Nloa2 lo_oy vc1 lo_ptail vss nmos_slvt l=640n nfin=40 $ offset, 1280 fin-lengths
Nloat lo_ptail nbias vss vss nmos_lvt l=160n nfin=4 $ 0.5 uA, mirror of the bias diode
Rlol1 pre_top lo_ox {RLOAD*res_scale}
Rlol2 pre_top lo_oy {RLOAD*res_scale}
* The outputs hold the latch's kick (about 40 mV, common) and recover in about 9 ns.
Cloo1 lo_ox vss {10f*cap_scale}
Cloo2 lo_oy vss {10f*cap_scale}

* LOW LATCH
* NMOS StrongARM. The preamplifier inverts, so the pair's gates are crossed, and the a side falls when
* the first input is the higher.
Nlot lo_tail clk vss vss nmos_lvt l=20n nfin=8 $ tail switch
Nloi1 lo_dx lo_oy lo_tail vss nmos_lvt l=80n nfin=16 $ offset, 64 fin-lengths, divided by the preamplifier gain
Nloi2 lo_dy lo_ox lo_tail vss nmos_lvt l=80n nfin=16 $ offset, 64 fin-lengths
Nlon1 lo_a lo_b lo_dx vss nmos_lvt l=40n nfin=8 $ latch, 16 fin-lengths against offset
Nlon2 lo_b lo_a lo_dy vss nmos_lvt l=40n nfin=8 $ latch
Nlop1 lo_a lo_b vdd vdd pmos_lvt l=40n nfin=8 $ latch
Nlop2 lo_b lo_a vdd vdd pmos_lvt l=40n nfin=8 $ latch
Nlor1 lo_a clk vdd vdd pmos_lvt l=20n nfin=2 $ reset
Nlor2 lo_b clk vdd vdd pmos_lvt l=20n nfin=2 $ reset
Nlor3 lo_dx clk vdd vdd pmos_lvt l=20n nfin=2 $ reset, clears the pair's drains between samples
Nlor4 lo_dy clk vdd vdd pmos_lvt l=20n nfin=2 $ reset

* LOW FLAG LATCH
* The decisions are buffered before the latch, so that both latch nodes see the same load whatever
* the flag holds. With the latch on them directly, a held flag moved the next decision by up to
* 2.2 mV at the input. The latch is a NOR pair on the active-high decisions, and bias_b clears it
* through a third input on the flag side.
Nlosa_p lo_sa lo_a vdd vdd pmos_lvt l=20n nfin=1 $ buffer, equal on both sides
Nlosa_n lo_sa lo_a vss vss nmos_lvt l=20n nfin=1 $ buffer
Nlorb_p lo_rb lo_b vdd vdd pmos_lvt l=20n nfin=1 $ buffer
Nlorb_n lo_rb lo_b vss vss nmos_lvt l=20n nfin=1 $ buffer
Nloq_p1 lo_qp1 lo_rb vdd vdd pmos_lvt l=20n nfin=1 $ static
Nloq_p2 lo_qp2 lo_qb lo_qp1 vdd pmos_lvt l=20n nfin=1 $ static
Nloq_p3 lo_q bias_b lo_qp2 vdd pmos_lvt l=20n nfin=1 $ static
Nloq_n1 lo_q lo_rb vss vss nmos_lvt l=20n nfin=1 $ static
Nloq_n2 lo_q lo_qb vss vss nmos_lvt l=20n nfin=1 $ static
Nloq_n3 lo_q bias_b vss vss nmos_lvt l=20n nfin=1 $ clears the flag
Nlob_p1 lo_bp lo_sa vdd vdd pmos_lvt l=20n nfin=1 $ static
Nlob_p2 lo_qb lo_q lo_bp vdd pmos_lvt l=20n nfin=1 $ static
Nlob_n1 lo_qb lo_sa vss vss nmos_lvt l=20n nfin=1 $ static
Nlob_n2 lo_qb lo_q vss vss nmos_lvt l=20n nfin=1 $ static

* HIGH PREAMPLIFIER, FLAG WHEN VC1 IS ABOVE TAP_HIGH
Nhia1 hi_ox vc1 hi_ptail vss nmos_slvt l=640n nfin=40 $ as the low comparator
Nhia2 hi_oy tap_high hi_ptail vss nmos_slvt l=640n nfin=40 $ as the low comparator
Nhiat hi_ptail nbias vss vss nmos_lvt l=160n nfin=4 $ as the low comparator
Rhil1 pre_top hi_ox {RLOAD*res_scale}
Rhil2 pre_top hi_oy {RLOAD*res_scale}
Chio1 hi_ox vss {10f*cap_scale}
Chio2 hi_oy vss {10f*cap_scale}

* HIGH LATCH
Nhit hi_tail clk vss vss nmos_lvt l=20n nfin=8 $ as the low comparator
Nhii1 hi_dx hi_oy hi_tail vss nmos_lvt l=80n nfin=16 $ as the low comparator
Nhii2 hi_dy hi_ox hi_tail vss nmos_lvt l=80n nfin=16 $ as the low comparator
Nhin1 hi_a hi_b hi_dx vss nmos_lvt l=40n nfin=8 $ as the low comparator
Nhin2 hi_b hi_a hi_dy vss nmos_lvt l=40n nfin=8 $ as the low comparator
Nhip1 hi_a hi_b vdd vdd pmos_lvt l=40n nfin=8 $ as the low comparator
Nhip2 hi_b hi_a vdd vdd pmos_lvt l=40n nfin=8 $ as the low comparator
Nhir1 hi_a clk vdd vdd pmos_lvt l=20n nfin=2 $ as the low comparator
Nhir2 hi_b clk vdd vdd pmos_lvt l=20n nfin=2 $ as the low comparator
Nhir3 hi_dx clk vdd vdd pmos_lvt l=20n nfin=2 $ as the low comparator
Nhir4 hi_dy clk vdd vdd pmos_lvt l=20n nfin=2 $ as the low comparator

* HIGH FLAG LATCH
Nhisa_p hi_sa hi_a vdd vdd pmos_lvt l=20n nfin=1 $ buffer, equal on both sides
Nhisa_n hi_sa hi_a vss vss nmos_lvt l=20n nfin=1 $ buffer
Nhirb_p hi_rb hi_b vdd vdd pmos_lvt l=20n nfin=1 $ buffer
Nhirb_n hi_rb hi_b vss vss nmos_lvt l=20n nfin=1 $ buffer
Nhiq_p1 hi_qp1 hi_rb vdd vdd pmos_lvt l=20n nfin=1 $ static
Nhiq_p2 hi_qp2 hi_qb hi_qp1 vdd pmos_lvt l=20n nfin=1 $ static
Nhiq_p3 hi_q bias_b hi_qp2 vdd pmos_lvt l=20n nfin=1 $ static
Nhiq_n1 hi_q hi_rb vss vss nmos_lvt l=20n nfin=1 $ static
Nhiq_n2 hi_q hi_qb vss vss nmos_lvt l=20n nfin=1 $ static
Nhiq_n3 hi_q bias_b vss vss nmos_lvt l=20n nfin=1 $ clears the flag
Nhib_p1 hi_bp hi_sa vdd vdd pmos_lvt l=20n nfin=1 $ static
Nhib_p2 hi_qb hi_q hi_bp vdd pmos_lvt l=20n nfin=1 $ static
Nhib_n1 hi_qb hi_sa vss vss nmos_lvt l=20n nfin=1 $ static
Nhib_n2 hi_qb hi_q vss vss nmos_lvt l=20n nfin=1 $ static

* OUTPUTS
Nlo_p vc_low lo_qb vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF of logic input plus 1 fF of wire
Nlo_n vc_low lo_qb vss vss nmos_lvt l=20n nfin=2 $ 1 fF of logic input plus 1 fF of wire
Nho_p vc_high hi_qb vdd vdd pmos_lvt l=20n nfin=2 $ as vc_low
Nho_n vc_high hi_qb vss vss nmos_lvt l=20n nfin=2 $ as vc_low

* WIRE LOAD
Cw1 bias_b vss {0.15f*cap_scale}
Cw2 clk_b vss {0.15f*cap_scale}
Cw3 ck_n vss {0.15f*cap_scale}
Cw4 clk vss {0.15f*cap_scale}
Cw5 lad_top vss {0.15f*cap_scale}
Cw6 tap_low vss {0.15f*cap_scale}
Cw7 tap_high vss {0.15f*cap_scale}
Cw8 pre_top vss {0.15f*cap_scale}
Cw9 nbias vss {0.15f*cap_scale}
Cw10 lo_ox vss {0.15f*cap_scale}
Cw11 lo_oy vss {0.15f*cap_scale}
Cw12 lo_ptail vss {0.15f*cap_scale}
Cw13 lo_tail vss {0.15f*cap_scale}
Cw14 lo_dx vss {0.15f*cap_scale}
Cw15 lo_dy vss {0.15f*cap_scale}
Cw16 lo_a vss {0.15f*cap_scale}
Cw17 lo_b vss {0.15f*cap_scale}
Cw18 lo_sa vss {0.15f*cap_scale}
Cw19 lo_rb vss {0.15f*cap_scale}
Cw20 lo_q vss {0.15f*cap_scale}
Cw21 lo_qb vss {0.15f*cap_scale}
Cw22 lo_qp1 vss {0.15f*cap_scale}
Cw23 lo_qp2 vss {0.15f*cap_scale}
Cw24 lo_bp vss {0.15f*cap_scale}
Cw25 hi_ox vss {0.15f*cap_scale}
Cw26 hi_oy vss {0.15f*cap_scale}
Cw27 hi_ptail vss {0.15f*cap_scale}
Cw28 hi_tail vss {0.15f*cap_scale}
Cw29 hi_dx vss {0.15f*cap_scale}
Cw30 hi_dy vss {0.15f*cap_scale}
Cw31 hi_a vss {0.15f*cap_scale}
Cw32 hi_b vss {0.15f*cap_scale}
Cw33 hi_sa vss {0.15f*cap_scale}
Cw34 hi_rb vss {0.15f*cap_scale}
Cw35 hi_q vss {0.15f*cap_scale}
Cw36 hi_qb vss {0.15f*cap_scale}
Cw37 hi_qp1 vss {0.15f*cap_scale}
Cw38 hi_qp2 vss {0.15f*cap_scale}
Cw39 hi_bp vss {0.15f*cap_scale}
.ends
