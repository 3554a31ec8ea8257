divider and retimer bench
.include @HEADER@
.include @ROOT@/spice/tspc23.sp
.include @ROOT@/spice/divider.sp
.include @ROOT@/spice/retimer.sp

.param tper=111.11p cdel={2*tper/3} edge={min(20p, tper/4)}
.param b0=0 b1=0 b2=1 b3=0

* SUPPLIES
* Ramped from zero because the dynamic nodes of the divider have no DC operating point.
Vdiv vdd_div 0 pwl(0 0 100p {vdd})
Vret vdd_ret 0 pwl(0 0 100p {vdd})
Vdrv vdd_drv 0 pwl(0 0 100p {vdd})
Vmid vmid 0 {vdd/2}

* CLOCK DRIVERS
Vfin fin_src 0 pulse(0 {vdd} 0 {edge} {edge} {tper/2-edge} {tper})
Nfp1 fin_b fin_src vdd_drv vdd_drv pmos_rvt l=20n nfin=3
Nfn1 fin_b fin_src 0 0 nmos_rvt l=20n nfin=3
Nfp2 fin fin_b vdd_drv vdd_drv pmos_rvt l=20n nfin=3
Nfn2 fin fin_b 0 0 nmos_rvt l=20n nfin=3

* n2 stand-in, the same drivers delayed by cdel
Vclk clk_src 0 pulse(0 {vdd} {cdel} {edge} {edge} {tper/2-edge} {tper})
Ncp1 clk_b clk_src vdd_drv vdd_drv pmos_rvt l=20n nfin=3
Ncn1 clk_b clk_src 0 0 nmos_rvt l=20n nfin=3
Ncp2 clk clk_b vdd_drv vdd_drv pmos_rvt l=20n nfin=3
Ncn2 clk clk_b 0 0 nmos_rvt l=20n nfin=3

* MODE BITS
Vmc0 mc0_src 0 {vdd*b0}
Vmc1 mc1_src 0 {vdd*b1}
Vmc2 mc2_src 0 {vdd*b2}
Vmc3 mc3_src 0 {vdd*b3}
Rmc0 mc0_src mc0 10k
Rmc1 mc1_src mc1 10k
Rmc2 mc2_src mc2 10k
Rmc3 mc3_src mc3 10k

* DEVICES UNDER TEST
Xdiv fin mc0 mc1 mc2 mc3 out vdd_div 0 divider
Xret out clk div_pfd div_clk vdd_ret 0 retimer

* NETS BETWEEN BLOCKS
Cfin fin 0 {1f*cap_scale}
Cclk clk 0 {1f*cap_scale}
Cout out 0 {1f*cap_scale}
Cpfd div_pfd 0 {1f+1f*cap_scale} $ detector gate plus wire
Clogic div_clk 0 {2f*cap_scale} $ counter clock pin and wire, until the digital flow reports them

* ASAP7 aborts on some edges with steps above 2 ps, so the step is capped there.
.options method=trap
.control
* Every tran starts a new plot and hides the vectors made after the previous one, so the state
* that outlives a run is kept in shell variables.

* DIVISION AT 9 GHZ
* Ratios are fin rising edges counted between the first and last out rising edges after startup.
foreach n 16 24 25 30 31
  let tper = 1/9e9
  let code = $n - 16
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  alterparam tper = $&tper
  alterparam cdel = $&tper
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  let tstop = 5*$n*tper
  let tmax = tper/50 - (tper/50 - 2e-12)*(tper/50 gt 2e-12)
  tran 1p $&tstop 0 $&tmax uic

  let tper = 1/9e9
  let vm = v(vmid)[0]
  let len = length(time)
  let t0 = time[0,len-2]
  let t1 = time[1,len-1]
  let s0 = v(out)[0,len-2]
  let s1 = v(out)[1,len-1]
  let r = (s0 lt vm)*(s1 ge vm)*(t1 gt 1.5*$n*tper)
  let nout = mean(r)*length(r)
  let tfirst = vecmin(t1*r + 1 - r)
  let tlast = vecmax(t1*r)
  let s0 = v(fin)[0,len-2]
  let s1 = v(fin)[1,len-1]
  let r = (s0 lt vm)*(s1 ge vm)*(t1 gt tfirst)*(t1 le tlast)
  let ratio = mean(r)*length(r)/((nout - 1)*(nout gt 1) + (nout lt 2))
  echo "divide_ratio_$n = $&ratio"
end

* LOWEST RING FREQUENCY
* Dynamic nodes of cell 4 hold for nanoseconds at 4 GHz with N = 31.
let tper = 1/4e9
alterparam tper = $&tper
alterparam cdel = $&tper
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
reset
let tstop = 5*31*tper
let tmax = tper/50 - (tper/50 - 2e-12)*(tper/50 gt 2e-12)
tran 1p $&tstop 0 $&tmax uic

let tper = 1/4e9
let vm = v(vmid)[0]
let len = length(time)
let t0 = time[0,len-2]
let t1 = time[1,len-1]
let s0 = v(out)[0,len-2]
let s1 = v(out)[1,len-1]
let r = (s0 lt vm)*(s1 ge vm)*(t1 gt 1.5*31*tper)
let nout = mean(r)*length(r)
let tfirst = vecmin(t1*r + 1 - r)
let tlast = vecmax(t1*r)
let s0 = v(fin)[0,len-2]
let s1 = v(fin)[1,len-1]
let r = (s0 lt vm)*(s1 ge vm)*(t1 gt tfirst)*(t1 le tlast)
let ratio = mean(r)*length(r)/((nout - 1)*(nout gt 1) + (nout lt 2))
echo "divide_ratio_31_at_4ghz = $&ratio"

* CELL 1 TOGGLE LIMIT
* N = 31 so that cell 1 also swallows. Steps of 2 GHz up to the first failure, then three halvings.
set fpass = 9e9
set ffail = 0
set halvings = 0
repeat 19
  let fpass = $fpass
  let ffail = $ffail
  let halvings = $halvings
  if ffail eq 0
    let trial = fpass + 2e9
  else
    let trial = (fpass + ffail)/2
    let halvings = halvings + 1
  end
  set halvings = "$&halvings"
  if halvings gt 3
    break
  end
  set trial = "$&trial"
  let tper = 1/trial
  alterparam tper = $&tper
  alterparam cdel = $&tper
  reset
  let tstop = 5*31*tper
  let tmax = tper/50 - (tper/50 - 2e-12)*(tper/50 gt 2e-12)
  tran 0.5p $&tstop 0 $&tmax uic

  let tper = 1/$trial
  let vm = v(vmid)[0]
  let len = length(time)
  let t0 = time[0,len-2]
  let t1 = time[1,len-1]
  let s0 = v(out)[0,len-2]
  let s1 = v(out)[1,len-1]
  let r = (s0 lt vm)*(s1 ge vm)*(t1 gt 1.5*31*tper)
  let nout = mean(r)*length(r)
  let tfirst = vecmin(t1*r + 1 - r)
  let tlast = vecmax(t1*r)
  let s0 = v(fin)[0,len-2]
  let s1 = v(fin)[1,len-1]
  let r = (s0 lt vm)*(s1 ge vm)*(t1 gt tfirst)*(t1 le tlast)
  let ratio = mean(r)*length(r)/((nout - 1)*(nout gt 1) + (nout lt 2))
  if abs(ratio - 31) lt 0.01
    set fpass = $trial
  else
    set ffail = $trial
  end
end
let fmax = $fpass/1e9
let fceiling = $ffail/1e9
echo "cell1_fmax_ghz = $&fmax"
echo "cell1_first_failure_ghz = $&fceiling"

* RETIMER WINDOW AT 7.5 GHZ, N = 16
* clk is moved from 2/3 of a period until the pulse is taken by another clk edge. Six halvings
* towards early clk give the setup margin, six towards late clk the hold margin.
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
let tper = 1/7.5e9
let cnom = 2*tper/3
let hhi = tper + 80e-12
set cnom = "$&cnom"
set slo = 0
set shi = "$&cnom"
set hlo = "$&cnom"
set hhi = "$&hhi"
set nominal_ok = 0
set fin_to_out = 0
set clk_to_pfd = 0
set clk_to_logic = 0
let step = 0
set step = 0
repeat 13
  let step = $step
  if step eq 0
    let c = $cnom
  else
    if step lt 7
      let c = ($slo + $shi)/2
    else
      let c = ($hlo + $hhi)/2
    end
  end
  set c = "$&c"
  let tper = 1/7.5e9
  alterparam tper = $&tper
  alterparam cdel = $&c
  reset
  let tstop = 3.5*16*tper
  let tmax = tper/50 - (tper/50 - 2e-12)*(tper/50 gt 2e-12)
  tran 1p $&tstop 0 $&tmax uic

  let tper = 1/7.5e9
  let c = $c
  let step = $step
  let vm = v(vmid)[0]
  let len = length(time)
  let t0 = time[0,len-2]
  let t1 = time[1,len-1]
  let s0 = v(out)[0,len-2]
  let s1 = v(out)[1,len-1]
  let r = (s0 lt vm)*(s1 ge vm)*(t1 gt 1.5*16*tper)
  let tx = t0 + (vm - s0)*(t1 - t0)/(s1 - s0 + 1 - r)
  let tdata = vecmin(tx*r + 1 - r)
  let s0 = v(fin)[0,len-2]
  let s1 = v(fin)[1,len-1]
  let r = (s0 lt vm)*(s1 ge vm)*(t1 gt tdata - tper)
  let tx = t0 + (vm - s0)*(t1 - t0)/(s1 - s0 + 1 - r)
  let tlaunch = vecmin(tx*r + 1 - r)
  let s0 = v(clk)[0,len-2]
  let s1 = v(clk)[1,len-1]
  let r = (s0 lt vm)*(s1 ge vm)*(t1 gt tlaunch + c - tper/2)
  let tx = t0 + (vm - s0)*(t1 - t0)/(s1 - s0 + 1 - r)
  let tcapture = vecmin(tx*r + 1 - r)
  let s0 = v(div_pfd)[0,len-2]
  let s1 = v(div_pfd)[1,len-1]
  let r = (s0 lt vm)*(s1 ge vm)*(t1 gt tdata)
  let tx = t0 + (vm - s0)*(t1 - t0)/(s1 - s0 + 1 - r)
  let tpfd = vecmin(tx*r + 1 - r)
  let s0 = v(div_clk)[0,len-2]
  let s1 = v(div_clk)[1,len-1]
  let r = (s0 lt vm)*(s1 ge vm)*(t1 gt tdata)
  let tx = t0 + (vm - s0)*(t1 - t0)/(s1 - s0 + 1 - r)
  let tlogic = vecmin(tx*r + 1 - r)
  let slip = tpfd - tcapture
  let ok = (slip gt 0)*(slip lt tper/2)

  if step eq 0
    let launch = (tdata - tlaunch)*1e12
    let pfd = slip*1e12
    let logic = (tlogic - tcapture)*1e12
    set nominal_ok = "$&ok"
    set fin_to_out = "$&launch"
    set clk_to_pfd = "$&pfd"
    set clk_to_logic = "$&logic"
  else
    if step lt 7
      if ok
        set shi = $c
      else
        set slo = $c
      end
    else
      if ok
        set hlo = $c
      else
        set hhi = $c
      end
    end
  end
  let step = step + 1
  set step = "$&step"
end
let tper = 1/7.5e9
let setup = ($cnom - $shi)*1e12
let hold = ($hlo - $cnom)*1e12
let share = 100*($cnom - $shi)/tper
echo "retimer_nominal_capture = $nominal_ok"
echo "fin_to_out_ps = $fin_to_out"
echo "clk_to_div_pfd_ps = $clk_to_pfd"
echo "clk_to_div_clk_ps = $clk_to_logic"
echo "retimer_setup_margin_ps = $&setup"
echo "retimer_setup_margin_percent = $&share"
echo "retimer_hold_margin_ps = $&hold"

* SUPPLY CURRENT AT 6 GHZ, N = 24
let tper = 1/6e9
let cnom = 2*tper/3
alterparam tper = $&tper
alterparam cdel = $&cnom
alterparam b3 = 1
reset
let tstop = 4*24*tper
let tmax = tper/50 - (tper/50 - 2e-12)*(tper/50 gt 2e-12)
tran 1p $&tstop 0 $&tmax uic

let tper = 1/6e9
let vm = v(vmid)[0]
let len = length(time)
let t0 = time[0,len-2]
let t1 = time[1,len-1]
let s0 = v(out)[0,len-2]
let s1 = v(out)[1,len-1]
let r = (s0 lt vm)*(s1 ge vm)*(t1 gt 1.5*24*tper)
let tfirst = vecmin(t1*r + 1 - r)
let tlast = vecmax(t1*r)
let inside = (t1 gt tfirst)*(t1 le tlast)
let i0 = i(vdiv)[0,len-2]
let i1 = i(vdiv)[1,len-1]
let qdiv = -mean(inside*(i0 + i1)*(t1 - t0)/2)*length(inside)
let i0 = i(vret)[0,len-2]
let i1 = i(vret)[1,len-1]
let qret = -mean(inside*(i0 + i1)*(t1 - t0)/2)*length(inside)
let idiv = qdiv/(tlast - tfirst)*1e6
let iret = qret/(tlast - tfirst)*1e6
let pdiv = idiv*vm*2
echo "divider_supply_ua_6ghz_n24 = $&idiv"
echo "divider_power_uw_6ghz_n24 = $&pdiv"
echo "retimer_supply_ua_6ghz_n24 = $&iret"
.endc
.end
