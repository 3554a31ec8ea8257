* Divide by 16 to 31, four 2/3 cells, cell 1 fastest
.subckt divider fin mc0 mc1 mc2 mc3 out vdd vss
Xcell1 fin mc0 modin1 fo1 out vdd vss tspc23
Xcell2 fo1 mc1 modin2 fo2 modin1 vdd vss tspc23
Xcell3 fo2 mc2 modin3 fo3 modin2 vdd vss tspc23
Xcell4 fo3 mc3 vdd fo4 modin3 vdd vss tspc23 $ last modin tied high

* NETS BETWEEN CELLS
Cfo1 fo1 vss {1.0f*cap_scale}
Cfo2 fo2 vss {1.0f*cap_scale}
Cfo3 fo3 vss {1.0f*cap_scale}
Cmodin1 modin1 vss {1.0f*cap_scale}
Cmodin2 modin2 vss {1.0f*cap_scale}
Cmodin3 modin3 vss {1.0f*cap_scale}
Cfo4 fo4 vss {0.15f*cap_scale}
.ends divider
