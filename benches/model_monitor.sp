model bench monitor: both thresholds of vctrl_monitor, bisected on a DC vc1 sampled by mon_clk
.include @HEADER@
.include @NETLIST@

* SUPPLY, ENABLE AND SAMPLE CLOCK
* One sample a run. Each run starts from its own operating point, with the taps and preamplifiers
* settled as they are before every sample in service. A run ends 0.4 ns after the rising edge, and the
* flags are set within 0.15 ns even at ss. The hold after mon_clk falls is checked by the monitor
* bench's kickback runs.
vdd vdd 0 {vdd}
vbias bias_src 0 {vdd}
rbias bias_src bias_en 10k
vclock mon_clk 0 pulse(0 {vdd} 0.2n 20p 20p 3.98n 256n)

* VC1 ON ITS FILTER
* Two instances, one for each threshold, each with vc1 on C1 and R1 from its own level.
vlevel_low level_low 0 0.33
rfilter_low level_low vc1_low {5k*res_scale}
cfilter_low vc1_low 0 {40p*cap_scale}
xlow vc1_low mon_clk bias_en low_flag low_unused vdd 0 vctrl_monitor
vlevel_high level_high 0 0.44
rfilter_high level_high vc1_high {5k*res_scale}
cfilter_high vc1_high 0 {40p*cap_scale}
xhigh vc1_high mon_clk bias_en high_unused high_flag vdd 0 vctrl_monitor

* LOADS
* 1 fF of logic input and 1 fF of wire on each flag
cw_mon_clk mon_clk 0 {1f*cap_scale}
cw_bias_en bias_en 0 {1f*cap_scale}
cl_low_flag low_flag 0 {2f*cap_scale}
cl_low_unused low_unused 0 {2f*cap_scale}
cl_high_flag high_flag 0 {2f*cap_scale}
cl_high_unused high_unused 0 {2f*cap_scale}

* START
* The flag latches hold either state with bias_en high, so the operating point is guided to the
* cleared state. At ff the operating point of some levels failed in Newton's first pass and then in
* gmin stepping, so the first pass is skipped (noopiter) and more iterations are allowed. Latches
* cleared by .ic failed likewise. The clock edge waits until 0.2 ns, because with the first flag latch
* an edge at 50 ps, while a balanced latch was still falling, moved the thresholds by up to 0.7 mV.
.nodeset v(xlow.lo_q)=0 v(xlow.lo_qb)={vdd} v(xlow.hi_q)=0 v(xlow.hi_qb)={vdd}
.nodeset v(xhigh.hi_q)=0 v(xhigh.hi_qb)={vdd} v(xhigh.lo_q)=0 v(xhigh.lo_qb)={vdd}

* Gear with 2 ps steps and reltol 1e-4. Trap, gear at 5 ps and gear at the default reltol each
* stopped with a time step too small at the clock edge, at ff or on some mismatch seeds.
.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000 noopiter
.csparam supply_value={vdd}

.control
set noaskquit
set numdgt=10
let supply = supply_value
let half = supply / 2
set half = "$&half"
set decided = 1

* BISECTION
* 20 mV either side of the ladder ratio, halved eight times to 0.16 mV. vc_low is set below the low
* threshold and vc_high above the high one. A comparator counts as decided when exactly one of its
* flag and its other latch output has gone its way. A bracket end that never moved means the threshold
* lies outside the bracket.
let low_start_a = 0.475 * supply - 0.02
let low_start_b = 0.475 * supply + 0.02
let high_start_a = 0.625 * supply - 0.02
let high_start_b = 0.625 * supply + 0.02
set low_a = "$&low_start_a"
set low_b = "$&low_start_b"
set high_a = "$&high_start_a"
set high_b = "$&high_start_b"
set low_start_a = "$&low_start_a"
set low_start_b = "$&low_start_b"
set high_start_a = "$&high_start_a"
set high_start_b = "$&high_start_b"

repeat 8
  let low_mid = ($low_a + $low_b) / 2
  let high_mid = ($high_a + $high_b) / 2
  set low_mid = "$&low_mid"
  set high_mid = "$&high_mid"
  alter vlevel_low dc = $low_mid
  alter vlevel_high dc = $high_mid
  tran 2p 0.6n 0 2p
  let last = length(time) - 1
  let low_set = v(low_flag)[last] gt $half
  let low_clear = v(xlow.lo_b)[last] lt $half
  let high_set = v(high_flag)[last] gt $half
  let high_clear = v(xhigh.hi_b)[last] lt $half
  if low_set = low_clear
    set decided = 0
  end
  if high_set = high_clear
    set decided = 0
  end
  if low_set = 1
    set low_a = "$low_mid"
  else
    set low_b = "$low_mid"
  end
  if high_set = 1
    set high_b = "$high_mid"
  else
    set high_a = "$high_mid"
  end
  destroy all
end

set bracket = 1
if $low_a = $low_start_a
  echo "monitor_bracket_error = low threshold below $low_start_a V"
  set bracket = 0
end
if $low_b = $low_start_b
  echo "monitor_bracket_error = low threshold above $low_start_b V"
  set bracket = 0
end
if $high_a = $high_start_a
  echo "monitor_bracket_error = high threshold below $high_start_a V"
  set bracket = 0
end
if $high_b = $high_start_b
  echo "monitor_bracket_error = high threshold above $high_start_b V"
  set bracket = 0
end
if $decided = 0
  echo "monitor_undecided = 1"
else
  if $bracket = 1
    let low_threshold = ($low_a + $low_b) / 2
    let high_threshold = ($high_a + $high_b) / 2
    echo "monitor_low_v = $&low_threshold"
    echo "monitor_high_v = $&high_threshold"
    echo "monitor_done = 1"
  end
end
.endc
.end
