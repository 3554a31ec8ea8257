ring device noise, n1, n2 and n3 held at the node voltages of each phase of the free-running cycle
.include @HEADER@
.include @NETLIST@

* SUPPLY AND CONTROLS
* Ideal sources here, so that only the ring's own devices are noisy. The loop filter's noise on vctrl
* is the model's.
vsupply vdd 0 {vdd}
vcontrol vctrl 0 @VCTRL@ ac 1
vband0 band0 0 {vdd*(@BAND@-2*floor(@BAND@/2))}
vband1 band1 0 {vdd*(floor(@BAND@/2)-2*floor(@BAND@/4))}
vband2 band2 0 {vdd*(floor(@BAND@/4)-2*floor(@BAND@/8))}
vband3 band3 0 {vdd*(floor(@BAND@/8)-2*floor(@BAND@/16))}
vband4 band4 0 {vdd*floor(@BAND@/16)}

* RING WITH HELD NODES
* The current of each holding source is the noise current into its node, read through a unit
* transresistance.
xring vctrl band0 band1 band2 band3 band4 n1 n2 n3 vdd 0 ring_vco
vhold1 n1 0 0.35
vhold2 n2 0 0.35
vhold3 n3 0 0.35
hsense1 sense1 0 vhold1 1
hsense2 sense2 0 vhold2 1
hsense3 sense3 0 vhold3 1

* The open bank units have no DC path, and OSDI devices add no gmin.
.options rshunt=1e9

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* The node voltages come 1 V high, because compose reads "0.1 -0.001" as one difference.
compose node1 values @V1@
compose node2 values @V2@
compose node3 values @V3@
let phases = length(node1)
let phase = 0
while phase < phases
  let level1 = node1[phase] - 1
  let level2 = node2[phase] - 1
  let level3 = node3[phase] - 1
  alter vhold1 dc = $&level1
  alter vhold2 dc = $&level2
  alter vhold3 dc = $&level3
  set index = "$&phase"
  noise v(sense1) vcontrol dec 1 1e3 1e10 1
  setplot noise1
  wrdata @OUT@_1_$index all
  destroy all
  noise v(sense2) vcontrol dec 1 1e3 1e10 1
  setplot noise1
  wrdata @OUT@_2_$index all
  destroy all
  noise v(sense3) vcontrol dec 1 1e3 1e10 1
  setplot noise1
  wrdata @OUT@_3_$index all
  destroy all
  let phase = phase + 1
end
echo "HELD DONE"
.endc
.end
