model bench tuning: the bands that reach 4.0 to 7.5 GHz and their outer neighbours at five vctrl values, ring loaded as in the core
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
rrefbias low_source refbias 10k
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
xinjector ref inj_en refbias n1 inj_seen vdd vss injector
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
* Steps of 3 ps and more stopped ff runs with a time step too small. A 0.2 fF shunt on every node, the
* devices' inner nodes too, keeps steps up to 5 ps running, and slows the ring by 0.15 to 0.2%.
.options method=trap klu rshunt=1e9 cshunt=2e-16

* NODESET
* The bench solves one operating point first and gives it here, so that each run's own operating
* point takes about ten iterations instead of 300 to 900 of gmin stepping.
.include @NODESET@

.control
* STATE
* Run state is kept in the const plot and in string variables, because every run's plot is destroyed
* after it is measured.
compose controls values @CONTROLS@
compose first_band values 0 0 0 0 0
compose neighbour values 0 0 0 0 0
compose band_periods values 0 0 0 0 0
set noaskquit
save n1 vdd i(vring)
op
let supply = v(vdd)
let threshold = v(vdd)/2
set supply = "$&supply"
set threshold = "$&threshold"
let finish = @START@ + @PERIODS@
set finish = "$&finish"
set fast_open = 1
set slow_open = 1
set ratio = 0
set limit = @STEP_LIMIT@

* BAND WALK
* Band 16 runs first, then the faster bands down to 0 and the slower bands up to 31. Each band's first
* run is at the window end that decides whether the band reaches into the range (0.20 V on the fast
* side, the window's top on the slow side), and a side stops at its first band that does not. The
* bench checks that the bands' frequencies keep their order beyond that band.
foreach band 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  set open = 1
  set fast = 0
  if $band le 16
    set fast = 1
  end
  if ($band lt 16) and ($fast_open eq 0)
    set open = 0
  end
  if ($band gt 16) and ($slow_open eq 0)
    set open = 0
  end

  if $open eq 1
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

    * Run order and period bounds. Band 16 starts from wide bounds at 0.45 V and walks down in vctrl.
    * Every other band scales its neighbour's periods, by the last band ratio in its deciding run and by
    * its own ratio after that.
    set index = 4
    set direction = -1
    if ($fast eq 1) and ($band lt 16)
      set index = 0
      set direction = 1
    end
    if $band eq 17
      let neighbour[0] = first_band[0]
      let neighbour[1] = first_band[1]
      let neighbour[2] = first_band[2]
      let neighbour[3] = first_band[3]
      let neighbour[4] = first_band[4]
      set ratio = 0
    end
    set previous_ratio = $ratio
    set ratio = 0
    set runs = 0
    set band_open = 1
    while $runs lt 5
      let control = controls[$index]
      set control = "$&control"
      alter vcontrol dc = $control
      if $band eq 16
        if $runs eq 0
          set low = @FIRST_LOW@
          set high = @FIRST_HIGH@
        else
          set low = $last
          let high = 1.15*$last
          set high = "$&high"
        end
      else
        if $runs eq 0
          let low = 0.85*neighbour[$index]
          let high = neighbour[$index]
          if $fast eq 0
            let low = neighbour[$index]
            let high = 1.15*neighbour[$index]
          end
          if $previous_ratio gt 0
            let low = 0.97*$previous_ratio*neighbour[$index]
            let high = 1.03*$previous_ratio*neighbour[$index]
          end
        else
          let low = 0.99*$ratio*neighbour[$index]
          let high = 1.02*$ratio*neighbour[$index]
        end
        set low = "$&low"
        set high = "$&high"
      end

      * A run that stops with a time step too small is repeated at three quarters of that step, and the
      * limit for the rest of the walk drops to 0.9 of it. A run that ends before its last crossing is
      * repeated 1.3 times as long.
      let tstop = 20e-12 + ($finish - 1.2)*$high
      set stop = "$&tstop"
      set good = 0
      set attempt = 0
      let tstep = $low/@STEPS@
      if tstep gt $limit
        let tstep = $limit
      end
      set step = "$&tstep"
      while ($good eq 0) and ($attempt lt 4)
        tran $step $stop 0 $step
        let reached = time[length(time)-1]
        let first = -1
        let final = -1
        meas tran first when v(n1)=$threshold rise=@START@
        meas tran final when v(n1)=$threshold rise=$finish
        let good = (first gt 0) and (final gt first) and (reached ge 0.9999*$stop)
        set good = "$&good"
        if $good eq 0
          if reached lt 0.9999*$stop
            echo "RETRY $band,$control,aborted"
            let limit = 0.9*$step
            set limit = "$&limit"
            let tstep = 0.75*$step
            set step = "$&tstep"
          else
            echo "RETRY $band,$control,short"
            let tstop = 1.3*$stop
            set stop = "$&tstop"
          end
        end
        let attempt = $attempt + 1
        set attempt = "$&attempt"
      end

      let reached = time[length(time)-1]
      let frequency = -1
      let power = -1
      let period = -1
      if $good eq 1
        let period = (final - first)/@PERIODS@
        let frequency = 1/period
        let ring_current = 0
        meas tran ring_current avg i(vring) from=$&first to=$&final
        let power = -ring_current*$supply
      end
      set last = "$&period"
      let band_periods[$index] = period

      * The deciding run ends its side when the band cannot reach into the range.
      let excluded = 0
      if ($runs eq 0) and ($band ne 16) and ($good eq 1)
        if $fast eq 1
          let excluded = frequency gt @HIGH@e9
        else
          let excluded = frequency lt @LOW@e9
        end
      end
      * The band that ends a side is the outer neighbour of the serving bands. It still runs its other
      * four points, and the side closes after it.
      if excluded eq 1
        echo "NEIGHBOUR $band,$control,$&frequency,$&power,$&reached,$stop,$step"
        set band_open = 0
        if $fast eq 1
          set fast_open = 0
        else
          set slow_open = 0
        end
        let ratio = period/neighbour[$index]
        set ratio = "$&ratio"
        let runs = $runs + 1
        set runs = "$&runs"
        let index = $index + $direction
        set index = "$&index"
      else
        echo "ROW $band,$control,$&frequency,$&power,$&reached,$stop,$step"
        if ($runs eq 0) and ($band ne 16) and ($good eq 1)
          let ratio = period/neighbour[$index]
          set ratio = "$&ratio"
        end
        let runs = $runs + 1
        set runs = "$&runs"
        let index = $index + $direction
        set index = "$&index"
      end
      destroy all
    end

    if $band_open eq 1
      let neighbour[0] = band_periods[0]
      let neighbour[1] = band_periods[1]
      let neighbour[2] = band_periods[2]
      let neighbour[3] = band_periods[3]
      let neighbour[4] = band_periods[4]
    end
    if $band eq 16
      let first_band[0] = band_periods[0]
      let first_band[1] = band_periods[1]
      let first_band[2] = band_periods[2]
      let first_band[3] = band_periods[3]
      let first_band[4] = band_periods[4]
    end
  end
end
echo "WALK DONE"
rusage totiter
.endc
.end
