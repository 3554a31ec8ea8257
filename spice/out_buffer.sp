* Output clock buffer from ring node n3
.subckt out_buffer in clk_out vdd vss

* FIRST STAGE
* Eight fins a side keep the threshold spread of this stage, which sets most of the duty error, near a third
* of a single fin's. The ring node is several hundred fF, so the 0.9 fF gate load is not seen.
Nin_n mid in vss vss nmos_lvt l=20n nfin=8 $ 0.93 fF input (inverter table), threshold spread / sqrt(8)
Nin_p mid in vdd vdd pmos_lvt l=20n nfin=10 $ switching point low enough to offset the slower rising path, duty trimmed at ss
Cw_mid mid vss {0.15f*cap_scale}

* OUTPUT STAGE
Nout_n clk_out mid vss vss nmos_lvt l=20n nfin=40 $ 21 fF load at FO4.5, FO5 from the first stage (inverter table)
Nout_p clk_out mid vdd vdd pmos_lvt l=20n nfin=64 $ p lvt gives 0.74 of n lvt current at ss (ss tables), sized up for equal high and low times

.ends out_buffer
