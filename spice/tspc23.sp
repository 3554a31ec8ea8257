* TSPC divide-by-2/3 cell of the modulus chain
.subckt tspc23 fin p modin fo modout vdd vss

* SWALLOW FLOP A, D = NOR(A, p AND modout)
* The clocked pmos sits next to x1a, so the data stack cannot share charge into x1a while fin is high.
Nap1 x1a fin pa1 vdd pmos_lvt l=20n nfin=2 $ three in series give 13 uA at ss (19 uA a fin, lvt table), 0.35 fF to half supply in 9 ps
Nap2 pa1 ab vdd vdd pmos_lvt l=20n nfin=2 $ toggle path, same as Nap1
Nap3 pa2 pb vdd vdd pmos_lvt l=20n nfin=2 $ swallow path, same as Nap1
Nap4 pa1 modoutb pa2 vdd pmos_lvt l=20n nfin=2 $ swallow path, same as Nap1
Nan1 x1a ab na1 vss nmos_lvt l=20n nfin=2 $ two in series, x1a falls within the fin high phase
Nan2 na1 pb vss vss nmos_lvt l=20n nfin=1 $ static mode bit, minimum
Nan3 na1 modoutb vss vss nmos_lvt l=20n nfin=2 $ same as Nan1

Nap5 x2a fin vdd vdd pmos_lvt l=20n nfin=2 $ precharges 0.4 fF within the fin low phase
Nan4 x2a x1a na2 vss nmos_lvt l=20n nfin=2 $ data above the clock, so na2 never shares charge into a held x2a
Nan5 na2 fin vss vss nmos_lvt l=20n nfin=2 $ same as Nan4

Nap6 ab x2a vdd vdd pmos_lvt l=20n nfin=3 $ ab carries 0.8 fF (fo buffer, both flops), about FO3
Nan6 ab fin na3 vss nmos_lvt l=20n nfin=3 $ clock next to the output, so na3 never shares charge into a held ab
Nan7 na3 x2a vss vss nmos_lvt l=20n nfin=3 $ same as Nan6

* WINDOW FLOP B, B = A one fin period later
* modout is gated by B rather than by A: modin only changes after A rises, so it is settled for the
* whole B period and modout cannot glitch.
Nbp1 x1b fin pb1 vdd pmos_lvt l=20n nfin=2 $ two in series into 0.3 fF, clock next to x1b as in flop A
Nbp2 pb1 ab vdd vdd pmos_lvt l=20n nfin=2 $ same as Nbp1
Nbn1 x1b ab vss vss nmos_lvt l=20n nfin=1 $ single device into 0.3 fF

Nbp3 x2b fin vdd vdd pmos_lvt l=20n nfin=1 $ precharges 0.3 fF within the fin low phase
Nbn2 x2b x1b nb2 vss nmos_lvt l=20n nfin=2 $ two in series, evaluates within 5 ps of the fin edge
Nbn3 nb2 fin vss vss nmos_lvt l=20n nfin=2 $ same as Nbn2

Nbp4 b x2b vdd vdd pmos_lvt l=20n nfin=1 $ b carries one NAND input, 0.3 fF
Nbn4 b fin nb3 vss nmos_lvt l=20n nfin=2 $ two in series, same as Nbp4
Nbn5 nb3 x2b vss vss nmos_lvt l=20n nfin=2 $ same as Nbn4

* CLOCK TO THE NEXT CELL
Nfp fo ab vdd vdd pmos_lvt l=20n nfin=3 $ 1 fF wire plus 16 clock fins of the next cell, about FO6
Nfn fo ab vss vss nmos_lvt l=20n nfin=3 $ same as Nfp

* MODULUS OUTPUT, modout = modin AND B
Nmp1 modoutb modin vdd vdd pmos_lvt l=20n nfin=1 $ NAND into the output inverter and flop A, about FO4
Nmp2 modoutb b vdd vdd pmos_lvt l=20n nfin=1 $ same as Nmp1
Nmn1 modoutb b nm1 vss nmos_lvt l=20n nfin=2 $ two in series, b arrives last so it sits next to the output
Nmn2 nm1 modin vss vss nmos_lvt l=20n nfin=2 $ same as Nmn1
Nop modout modoutb vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF wire plus the retimer or the previous cell, about FO6
Non modout modoutb vss vss nmos_lvt l=20n nfin=2 $ same as Nop

* MODE BIT
Npp pb p vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npn pb p vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* WIRE LOADS
Cpa1 pa1 vss {0.15f*cap_scale*wire_scale}
Cpa2 pa2 vss {0.15f*cap_scale*wire_scale}
Cna1 na1 vss {0.15f*cap_scale*wire_scale}
Cx1a x1a vss {0.15f*cap_scale*wire_scale}
Cx2a x2a vss {0.15f*cap_scale*wire_scale}
Cna2 na2 vss {0.15f*cap_scale*wire_scale}
Cab ab vss {0.15f*cap_scale*wire_scale}
Cna3 na3 vss {0.15f*cap_scale*wire_scale}
Cpb1 pb1 vss {0.15f*cap_scale*wire_scale}
Cx1b x1b vss {0.15f*cap_scale*wire_scale}
Cx2b x2b vss {0.15f*cap_scale*wire_scale}
Cnb2 nb2 vss {0.15f*cap_scale*wire_scale}
Cb b vss {0.15f*cap_scale*wire_scale}
Cnb3 nb3 vss {0.15f*cap_scale*wire_scale}
Cmodoutb modoutb vss {0.15f*cap_scale*wire_scale}
Cnm1 nm1 vss {0.15f*cap_scale*wire_scale}
Cpb pb vss {0.15f*cap_scale*wire_scale}
.ends tspc23
