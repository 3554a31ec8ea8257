* Divider output retimed on ring node n2
.subckt retimer d clk div_pfd div_clk vdd vss

* TSPC FLOP, qb = NOT d after the rising clk edge
Np1 x1 clk p1 vdd pmos_lvt l=20n nfin=2 $ two in series into 0.3 fF, clock next to x1
Np2 p1 d vdd vdd pmos_lvt l=20n nfin=2 $ two in series into 0.3 fF
Nn1 x1 d vss vss nmos_lvt l=20n nfin=1 $ single device, 0.3 fF node

Np3 x2 clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge of a 0.3 fF node
Nn2 x2 x1 n2 vss nmos_lvt l=20n nfin=2 $ evaluate, two in series
Nn3 n2 clk vss vss nmos_lvt l=20n nfin=2 $ evaluate, two in series

Np4 qb x2 vdd vdd pmos_lvt l=20n nfin=2 $ qb carries both buffers, 0.6 fF, about FO3
Nn4 qb clk n3 vss nmos_lvt l=20n nfin=3 $ two in series, clock next to the output
Nn5 n3 x2 vss vss nmos_lvt l=20n nfin=3 $ two in series, same as Nn4

* DETECTOR BUFFER
Npp div_pfd qb vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF gate plus 1 fF wire, FO4
Npn div_pfd qb vss vss nmos_lvt l=20n nfin=2 $ same as Npp

* LOGIC CLOCK BUFFER
Ncp div_clk qb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fF pin and wire load until the flow reports it, FO4
Ncn div_clk qb vss vss nmos_lvt l=20n nfin=2 $ same as Ncp

* WIRE LOADS
Cp1 p1 vss {0.15f*cap_scale}
Cx1 x1 vss {0.15f*cap_scale}
Cx2 x2 vss {0.15f*cap_scale}
Cn2 n2 vss {0.15f*cap_scale}
Cqb qb vss {0.15f*cap_scale}
Cn3 n3 vss {0.15f*cap_scale}
.ends retimer
