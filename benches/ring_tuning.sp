ring tuning sweep, every band at three vctrl values, ring loaded by its real next stages
.include @HEADER@
.include @NETLIST@

* SUPPLIES
* The ring has its own supply source so that its power can be read apart from the loads.
vsupply vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vground vss 0 0

* CONTROL INPUTS, 10 KOHM EACH
vcontrol control_source 0 0.325
rcontrol control_source vctrl 10k
vband0 band0_source 0 0
vband1 band1_source 0 0
vband2 band2_source 0 0
vband3 band3_source 0 0
vband4 band4_source 0 0
rband0 band0_source band0 10k
rband1 band1_source band1 10k
rband2 band2_source band2 10k
rband3 band3_source band3 10k
rband4 band4_source band4 10k
vlow low_source 0 0
vhigh high_source 0 {vdd}
rref low_source ref 10k
rinj_en low_source inj_en 10k
rp1 low_source p1 10k
rp2 high_source p2 10k
rmodin1 high_source modin1 10k
rmodin2 high_source modin2 10k
rd low_source d 10k

* RING
xring vctrl band0 band1 band2 band3 band4 n1 n2 n3 vdd_ring vss ring_vco
cwire1 n1 vss {1f*cap_scale*wire_scale}
cwire2 n2 vss {1f*cap_scale*wire_scale}
cwire3 n3 vss {1f*cap_scale*wire_scale}

* LOADS ON N1
xinjector ref inj_en n1 inj_seen vdd vss injector
cinj_seen inj_seen vss {1f*cap_scale}
xdivide1 n1 p1 modin1 fo1 modout1 vdd vss tspc23
cmodout1 modout1 vss {0.5f*cap_scale}
xdivide2 fo1 p2 modin2 fo2 modout2 vdd vss tspc23
cfo2 fo2 vss {0.5f*cap_scale}
cmodout2 modout2 vss {0.5f*cap_scale}

* LOAD ON N2
xretimer d n2 div_pfd div_clk vdd vss retimer
cdiv_pfd div_pfd vss {1f*cap_scale}
cdiv_clk div_clk vss {2f*cap_scale}

* LOAD ON N3
xbuffer n3 clk_out vdd vss out_buffer
cclk_out clk_out vss {20f*cap_scale}

* START-UP
* A 20 fC kick moves n1 off the balanced operating point. An .ic on n1 was tried instead and left the
* transient operating point unsolved once the real loads were on the ring.
ikick n1 vss pulse(0 2m 1p 2p 2p 10p 1)

* OSDI devices add no gmin, so the open bank units and the latches of the loads get a 1 GOhm
* shunt. With the second divider cell in its divide-by-3 mode the operating point solves in one try.
.options method=trap klu rshunt=1e9

.control
set noaskquit
save n1 vdd i(vring)
op
let supply = v(vdd)
let threshold = v(vdd)/2
set supply = "$&supply"
set threshold = "$&threshold"

* STATE
* Loop state is kept in string variables, because every run's plot is destroyed after it is measured.
* The next run is never more than 12% slower than the last, so its length and step come from the last
* period. A run whose measure fails is repeated once, 2.5 times as long. The step is held at 1.5 ps or
* less, because at ff the slow bands stopped with a time step too small at 4 ps.
set period = 90e-12

foreach band @BANDS@
  let rest = $band
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let level0 = bit0*$supply
  let level1 = bit1*$supply
  let level2 = bit2*$supply
  let level3 = bit3*$supply
  let level4 = bit4*$supply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  alter vband4 dc = $&level4

  foreach control @CONTROLS@
    alter vcontrol dc = $control
    let tstop = 60e-12 + 5*1.12*$period
    set stop = "$&tstop"
    let tstep = 1.12*$period/50
    if tstep gt 1.5e-12
      let tstep = 1.5e-12
    end
    if tstep lt 0.5e-12
      let tstep = 0.5e-12
    end
    tran $&tstep $&tstop 0 $&tstep
    let first = -1
    let last = -1
    meas tran first when v(n1)=$threshold rise=2
    meas tran last when v(n1)=$threshold rise=4
    let good = (first gt 0) and (last gt first)
    if good = 0
      echo "RETRY $band,$control"
      let tstop = 60e-12 + 5*2.5*1.12*$period
      set stop = "$&tstop"
      let tstep = 2.5*1.12*$period/50
      if tstep gt 1.5e-12
        let tstep = 1.5e-12
      end
      tran $&tstep $&tstop 0 $&tstep
      let first = -1
      let last = -1
      meas tran first when v(n1)=$threshold rise=2
      meas tran last when v(n1)=$threshold rise=4
      let good = (first gt 0) and (last gt first)
    end

    let reached = time[length(time)-1]
    let frequency = -1
    let power = -1
    if good = 1
      let frequency = 2/(last - first)
      let current = 0
      meas tran current avg i(vring) from=$&first to=$&last
      let power = -current*$supply
      let measured = (last - first)/2
      set period = "$&measured"
    end
    echo "ROW $band,$control,$&frequency,$&power,$&reached,$stop"
    destroy all
  end
end
.endc
.end
