Sequencer
=========

The sequencer ``ashvel_ctrl`` takes the clock from reset to lock at N fref and keeps it there. It
counts the ring's bands and tuning slope, sets the band and the pump trim, closes the tracking loop,
tests whether injection holds the ring, serves N code writes as hops and watches the tuning voltage
through the window monitor. The register block is part of it. Everything runs on the reference clock except a frequency counter in the div_clk domain. The
logic is synthesisable SystemVerilog in ``rtl/``: ``ashvel_ctrl`` on top, the counter
``ashvel_counter``, the two-flop synchroniser ``ashvel_sync`` and the reset synchroniser
``ashvel_reset_sync``.

Clocks and reset
----------------

The sequencer, its registers and the register port run on the rising edge of the reference clock.
Every control of the analog core (bias_en, preset, band, mc, trim, pump_en, pump_kick, inj_en and
mon_clk) is retimed by a flop on the falling reference edge. In lock the div_clk and detector edges follow the
rising edge, so the codes change half a cycle away from them, and the detector leaves its reset on a
falling edge when pump_en rises. inj_seen and phase_lock are sampled on the rising edge without a
synchroniser, because each changes at a fixed point of the reference cycle (inj_seen soon after the
injection instant, phase_lock after the falling edge). The monitor flags vc_low and vc_high pass a
two-flop synchroniser each, because a comparator near its threshold can take long to decide.

Frequencies are counted in the div_clk domain. The reference side holds a request high for the length
of the window, 64 cycles for band and tracking counts and 1024 cycles for the slope. The request is
retimed to the falling reference edge, so the window opens and closes on falling edges, away from the
div_clk edges in lock (design review case 9). In the div_clk domain the request passes a two-flop
synchroniser, and each div_clk edge that sees it is counted, so both ends of the window are shifted
by the same delay. The counter returns the request as an acknowledge, which passes a two-flop
synchroniser into the reference domain. Once the window has closed and the acknowledge has fallen, the
12-bit count is stable and is taken. A new window waits for the previous acknowledge to fall. With
div_clk near fref the handshake adds about nine reference cycles to each count.

A window in which no acknowledge was seen, or whose acknowledge has not fallen 32 cycles after the
close, had no div_clk and reads zero. So does a window whose start waits 32 cycles on an acknowledge
that stays high, as it does when div_clk stopped inside the previous window, so a stopped divider
cannot hang the sequencer.

A 64-cycle count of 63 to 65 is on frequency.

rst_n is asserted asynchronously and released through a reset synchroniser in each domain, on the
reference clock for the sequencer and on div_clk for the counter, which therefore leaves reset only
once div_clk runs. The reference domain leaves reset on the second rising edge of ref_clk after rst_n
rises, so register writes are taken from the third edge on and earlier writes are lost. The
falling-edge flops take the reference domain's reset. During reset bias_en is low, the preset is off,
band is 16, mc is 8 (N = 24), trim is 8 and the pump, kick and injector are off.

Cold start
----------

With CTRL enable set, which is its reset value, the sequencer leaves S_OFF on the first cycle after
reset and starts cold. A cold start counts the band table and the slope, in this order:

1. Bias. bias_en rises with vctrl held at the mid preset, and the bias is given 64 cycles. mc follows
   NCODE throughout this wait.
2. Band table. With the pump and injector off and vctrl at the mid preset, bands 0 (fastest) to 31
   are counted once each over a 64-cycle window at the N in use. A count is stored saturated at 255.
   Each band after the first is switched in 4 cycles before its count.
3. Band pick. The table is scanned with the band rule, one band a cycle, fastest first.
4. Slope. The picked band is counted over 1024 cycles at the mid preset and then at the high preset,
   each count after 24 cycles of preset settling. SLOPE is then divided out in 10 cycles.
5. Reach check.
6. Tracking, in 64-cycle windows, for at most 8 windows, and once more after a fresh table.
7. Injection test, 16 cycles and then 48 cycles, and the phase-lock flag again before inj_lock, within
   512 cycles.

Band rule
~~~~~~~~~

Band b serves N when its mid-preset count, carried from the table's N to the N wanted, is under the
band target of 62 (BAND_MARGIN = 2 counts below the on-frequency count of 64) and band b-1's is at
least 62. With c_b the table count of band b and N_t the N at which the table was counted, the logic
tests the products::

    c_b N_t < 62 N        and        c_(b-1) N_t >= 62 N

so no division is needed. Band 0 has no faster neighbour and needs only the first test. At the table's
N this is a count of at most 61 under a neighbour of at least 62, which puts N fref at least 3.2%
above band b's mid-preset frequency, where the ring's slope is steady and clear of the knee below the
low preset (design review cases 19, 34 and 42). The two-count margin makes the room between the
landing points and the monitor's low threshold (see Window monitor). If no band fires, the ring is too
fast for N in all bands, and the sequencer sets cal_fail on band 31.

Slope and trim
~~~~~~~~~~~~~~

From the counts c_mid and c_high of the two 1024-cycle windows a serial divider forms::

    SLOPE = round(1024 (c_high - c_mid) / c_mid)

one quotient bit a cycle. SLOPE saturates at 255 and is zero when c_high is not above c_mid. It is
1024 times the band's relative frequency step over the 75 mV from the mid to the high preset, so
SLOPE / (1024 x 0.075 V) is the band's Kvco/f (design review case 6). It is counted at cold start only
and kept until CTRL enable is cleared or the logic is reset.

The trim is the t in 1 to 15 whose product t SLOPE is nearest TRIM_PRODUCT = 500, the lower t on a tie.
500 is 9.3 x 0.7 per volt x 0.075 V x 1024, 16% above the first cut's 430 (trim 8 at Kvco/f 0.7 per
volt), because the lock points in service reach lower Kvco/f near the low threshold than the
calibrated points do (Window room, below). Icp is proportional to the trim, and in lock f = N fref,
so::

    Icp Kvco / N = Icp (Kvco / f) fref

A trim that holds trim x Kvco/f at the product therefore holds one loop gain, whatever N and band.
Until SLOPE is valid the trim is 8, and a SLOPE of zero gives 15.

Reach check
~~~~~~~~~~~

The picked band must also reach N fref inside the vctrl window. Its mid-preset count is carried along
the chord from the mid to the high preset up to the window top at 0.45 V, which is 5/3 of the
mid-to-high span, and must then be at least one count above the target::

    c_b (3072 + 5 SLOPE) >= 65 x 3072

A count reads one either side of its mean by the divider's phase when the window opens. A band whose
mean lies near a boundary can therefore be picked on a neighbour's count that read one high and then
fail the check on its own count that read one low, although it reaches N fref. A picked band that
fails gives way to its faster neighbour b-1 when that band passes the same test on its own table
entry. Band b-1 fired the band rule with a count of at least the target, so N fref lies at most 3.2%
above its mid-preset frequency. When neither passes, or the picked band is band 0, the sequencer sets
cal_fail on the picked band. The check is skipped under band override.

Tracking
~~~~~~~~

The preset is released and the pump runs, with injection off, and 64-cycle windows are counted back to
back. Lock needs two consecutive on-frequency windows and 16 consecutive cycles of the phase-lock flag.
The two are counted at the same time, and lock is taken on the first cycle in which the last two
windows were on frequency and the flag has held for 16 cycles. The flag counts only once pump_en has
been high on two rising edges, because the detector is held in reset while the pump is off and its
flag means nothing then (design review case 37). The flag keeps a divider edge that is a whole ring
period off from passing as lock (design review case 31). If lock has not come by the end of the eighth
window, the band table is counted once more and the band picked again, because a ring that moved
during the hop (a fast temperature swing) is the likely cause. A second miss sets cal_fail (design
review case 8). Under band override the first miss sets cal_fail.

Injection test
~~~~~~~~~~~~~~

After tracking lock the injector is enabled with the pump still running and left for 16 cycles. The
pump is then held and pump_kick asserted, which slows the ring by about 0.1% and moves it towards the
injector's strong side. For the first 8 cycles inj_seen is not watched, while a ring that injection
holds settles at its kicked lag. inj_seen must then keep its value for 40 cycles. A ring that
injection does not hold drifts by about 4 ps a cycle and crosses the sample point, and the first change
ends the test (design review case 2).

Either way the kick is released, which returns its charge, and the pump is enabled again. The injector
stays on only after a pass. inj_lock is set after 16 further cycles of the flag, so the hop also ends
on phase lock (design review case 12). After a failed test the same 16 cycles end in lock with
fallback set. If the flag has not held for 16 cycles within 512 cycles of the test, the table is
counted once more as after a tracking miss, and a second miss sets cal_fail.

Hops
----

A hop changes N once the band table and SLOPE have been counted. It starts on the cycle after the
write, so that the new code and modes are in the registers, and it ends any window or test in
progress.

1. mc takes the new N at once, the pump and injector are turned off and vctrl is held at the mid
   preset for 24 cycles, the preset's settling to half a count at ss (83 ns).
2. During those cycles the table is scanned with the band rule at the new N, one band a cycle. The
   band in use is kept until the pick.
3. After the 24 cycles the picked band is counted once over 64 cycles.
4. Tracking and the injection test follow as at cold start.

The check count c of band b is judged as follows:

- Too fast: c is 62 or more, so N fref is too near the band's mid-preset frequency.
- Too slow: band b-1's table entry, scaled by the ratio of this count to band b's entry, is under the
  band target (c_(b-1) c < 62 c_b), or c fails the reach check.
- A first count that is neither is accepted.
- Otherwise we step one band, slower after a count that is too fast and faster after one that is too
  slow, wait 4 cycles and count again. The second count is judged against the first, which brackets N
  fref by measurement. A step to the slower band is accepted when its count is under 62. A step to the
  faster band is accepted when its count is not too slow, and when it counts 62 or more the first band
  is taken back, since N fref lies between the two, unless the first band failed its reach check.
- A second count that is still off, or a first count that points past band 0 or band 31, rebuilds the
  table once at the new N with the preset still held. So does a hop whose scan finds no band. The band is then picked from the new table as
  at cold start, with the reach check and no check count, and a search that fails there sets cal_fail.

The trim is not counted again. It is recomputed from the stored SLOPE each time the logic uses it, and
N and the band's frequency cancel in Icp (Kvco/f) fref, so the same trim holds the loop gain after any
hop.

Window monitor
--------------

The counts cannot see where in its band the lock point sits, and over the temperature range a fixed
band's lock point can drift into the tuning knee, where the loop falls to about 1 MHz and 25 degrees
(design review case 40). ``vctrl_monitor`` compares vc1 with a low and a high threshold at each rising
edge of mon_clk and holds its flags vc_low and vc_high until the next.

In the locked state, with MON enable set and no band override, the logic raises mon_clk for one cycle
every 64 cycles and reads the synchronised flags 4 cycles later. Either flag on four samples in a row
starts a monitor hop to the same N. Samples are taken only in the locked state, so the presets of a
hop and the kick of the injection test are never seen. After a hop vc1 lags vctrl by about 200 ns,
which the four-sample run covers.

A monitor hop counts first the neighbour on the flag's side, the slower band after vc_low and the
faster after vc_high, at the mid preset. That count scales the whole table by the ring's drift since
the table was counted (c_k c_first < 62 c_(first) for the table entries c_k), and the band rule picks
again from the scaled table. A scan that picks the band in use ends the hop there. The loop tracks
again on its own band, the monitor is disarmed and MON shows it, because no band serves better and a
new hop would repeat for ever (design review case 43). Otherwise the picked band gets the check count
of a hop, or takes the first count as its check when it is the band first counted, and tracking
follows. A hop from injection lock enables the injector after tracking lock without a second
injection test, because the injector passed its test at this N and the new band runs at the same
frequency. A flag again within 63 samples of a monitor hop also disarms the monitor, since the pick
then landed outside the window.

The monitor is disarmed in cal_fail, where vctrl sits at a window end, under band override, where a
re-pick cannot help, and while MON enable is clear. A disarmed monitor is armed again by the next
NCODE write.

Window room
~~~~~~~~~~~

The thresholds are 0.475 and 0.625 of the supply, from a ladder in ``vctrl_monitor``. The knee does
not move with the supply while the presets do, so at ss the first cut's band rule left no room for a
threshold: the rows failed 8 mV below the mid preset, and a pick whose count read one low landed
below that (design review case 42). The levers were tried with the model over every lock point in
service (runs/window.md, generated by tools/window_levers.sh):

- a band rule margin of two counts, which lifts every landing by 3.2% of frequency,
- the trim product raised from 430 to 500, which lowers the vctrl down to which the rows hold,
- thresholds held to plus or minus 5 mV at 3 sigma, which the comparators' input pairs are sized for,
- the window top taken as 0.45 V at 0.665 V scaled with the supply, because a high threshold that is a
  supply ratio cannot serve both ss and ff under a fixed 0.45 V, and the pump's headroom grows with
  the supply.

With the four, every landing lies at least 9.6 mV above the low threshold and 8.5 mV below the high one
at every corner, against the 6 mV of tolerance and drift needed, and the rows hold at every lock point
between the thresholds widened by the same 6 mV. The trim product of 560 would add room at the low end
but takes the highest bandwidth to 7.8 MHz, and a margin of one count leaves too little room at ss.

Writes that start a hop
~~~~~~~~~~~~~~~~~~~~~~~

A hop is started by:

- an NCODE write of any code but 15, the code in use included,
- a CTRL write that changes the mode or either override bit,
- a BAND write under band override.

The last two start a hop to the same N. A TRIM write under trim override changes the trim at the next
falling edge and starts nothing. NCODE 15 (N = 31) is refused, so the register keeps its code and
nothing starts.

A write that would start a hop while the table or SLOPE is missing is held. This covers the cold start
and the table counts after loss of lock and after a rebuild. It is served once both are valid, just
before the reach check. If NCODE then differs from the table's N, a hop follows. Otherwise the
sequencer goes on, since the mode and override bits are read directly (design review case 35). If the
counts end in cal_fail first, the held write restarts the sequencer from there as a new write would. A
write during the bias wait is simply taken, because nothing has been counted yet, and the table is
counted at the new N.

Clearing CTRL enable turns the clock off (S_OFF) and drops the table and SLOPE, so setting it again
starts a cold start.

Modes and overrides
~~~~~~~~~~~~~~~~~~~

In auto mode (CTRL mode 0, and 3 behaves the same) each lock goes through the injection test. In
fallback-only mode (1) tracking lock goes straight to the locked state with the injector off and
fallback set. Injection-only mode (2) runs the test as in auto mode, but a failed test sets cal_fail
with the injector kept on.

Under band override the band output is BAND in all states but the band table, which steps through the
bands as usual so that the table is valid when the override ends. Under band override a hop skips the
scan and the check count, waits out the 24 cycles of preset settling and goes to tracking. Under trim
override the trim output is TRIM.

Lock, loss of lock and cal_fail
-------------------------------

In the locked state the preset is released, the pump runs and the injector is on after a passed test.
64-cycle windows are counted back to back. No count is taken during the injection test, so the kick
cannot trip loss of lock.

Loss of lock is two consecutive windows off by two or more (62 or less, or 66 or more). It sets lol,
turns the injector off and restarts band calibration at the N in use. The preset is held at mid for
24 cycles, the table is counted again, and the band pick, reach check, tracking and injection test
follow. SLOPE and the trim are kept. lol stays set until an NCODE or CTRL write.

cal_fail holds the nearest band in fallback. The pump runs with the preset released, the injector is
off, and both cal_fail and fallback are set, except in injection-only mode, below. The nearest band is band 31 when no band fires and the
band in use otherwise. No window is counted in cal_fail, so there is no loss-of-lock restart (design
review case 8). A write that starts a hop, or one held from the table and slope counts, leaves the
state for S_HOP, or for the table when the table or SLOPE is missing. Clearing CTRL enable or reset
also leaves it. In injection-only mode a failed injection test, or a flag that does not hold for 16
cycles within 512 cycles after the test, ends here with the injector kept on and fallback clear.

States
------

The STATUS phase code of each state is given in its box. S_SCAN reads 4 during a hop and 2 otherwise.
Once the table and SLOPE are valid, a write that starts a hop leads to S_HOP from any state but S_OFF
(drawn once, as "write"). While either is missing the write is held, and S_FAIL then goes to S_TABLE
on a write or on a write held before it. Clearing CTRL enable leads to S_OFF from any state, which is
not drawn.

::

  +-----------------+
  | S_OFF         0 |
  +-----------------+
           | enable
           v
  +-----------------+
  | S_BIAS        1 |
  +-----------------+
           | 64 cycles
           v
  +-----------------+
  | S_TABLE       2 | <--- loss of lock, rebuild
  +-----------------+
           | band 31 counted                              write
           v                                                |
  +-----------------+                                       v
  | S_SCAN    2 / 4 | <----- scan at the new N ----- +-----------------+
  +-----------------+                                | S_HOP         4 |
     |   |   |                                       +-----------------+
     |   |   | band picked in a hop                           | band override
     |   |   +--------------------------------------+         |
     |   | band picked, SLOPE valid                 v         v
     |   +-----------------------+              +-----------------+
     | band picked, no SLOPE     |              | S_CHECK       4 | ---> S_TABLE (rebuild)
     v                           |              +-----------------+
  +-----------------+            |                       | accepted
  | S_SLOPE_MID   3 |            |                       |
  +-----------------+            |                       |
           v                     |                       |
  +-----------------+            |                       |
  | S_SLOPE_HIGH  3 |            |                       |
  +-----------------+            |                       |
           v                     |                       |
  +-----------------+            |                       |
  | S_DIVIDE      3 |            |                       |
  +-----------------+            |                       |
           v                     |                       |
  +-----------------+ <----------+                       |
  | S_REACH       2 | ---> S_HOP (held write)            |
  +-----------------+                                    |
           | band reaches                                |
           v                                             |
  +-----------------+                                    |
  | S_TRACK       5 | <----------------------------------+
  +-----------------+
     |           | lock, fallback-only mode
     | lock      +-------------------------------+
     v                                           |
  +-----------------+                            |
  | S_INJ_WAIT    6 |                            |
  +-----------------+                            |
           | 16 cycles                           |
           v                                     |
  +-----------------+                            |
  | S_INJ_TEST    6 |                            |
  +-----------------+                            |
           | 8 + 40 cycles, or inj_seen moved    |
           v                                     |
  +-----------------+                            |
  | S_INJ_CONFIRM 6 |                            |
  +-----------------+                            |
           | 16 flag cycles                      |
           v                                     |
  +-----------------+                            |
  | S_LOCKED      7 | <--------------------------+
  +-----------------+ ---> S_TABLE (loss of lock)

  +-----------------+
  | S_FAIL        7 | <--- no band (S_SCAN, not in a hop), no reach (S_REACH), 8 windows after a
  +-----------------+      fresh table or under band override (S_TRACK), failed test in
                           injection-only mode (S_INJ_TEST), 512 cycles after a fresh table
                           (S_INJ_CONFIRM)

  S_LOCKED ---> S_MON_COUNT (4) ---> S_SCAN (scaled table) ---> S_CHECK, or S_TRACK on the band
                in use; S_TRACK ---> S_INJ_CONFIRM after a monitor hop from injection lock

Registers
---------

The register port writes on the rising reference edge when reg_we is high, and reg_rdata follows
reg_addr without a clock. Bits not listed read zero, and writes to addresses 4, 5 and 7 are ignored,
as are writes to the read-only bits of MON.

.. list-table::
   :header-rows: 1
   :widths: 8 10 8 8 8 58

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0
     - CTRL
     - 0
     - 1
     - rw
     - Enable. Clearing it turns the clock off and drops the table and SLOPE, and setting it starts a
       cold start.
   * - 0
     - CTRL
     - 2:1
     - 0
     - rw
     - Mode: 0 auto, 1 fallback only, 2 injection only, 3 as auto.
   * - 0
     - CTRL
     - 3
     - 0
     - rw
     - Band override. The band is BAND.
   * - 0
     - CTRL
     - 4
     - 0
     - rw
     - Trim override. The trim is TRIM.
   * - 1
     - NCODE
     - 3:0
     - 8
     - rw
     - Divider code, N = 16 + code. A write starts a hop. A write of 15 is refused.
   * - 2
     - BAND
     - 4:0
     - 16
     - rw
     - A write sets the override value. A read gives the band in use.
   * - 3
     - TRIM
     - 3:0
     - 8
     - rw
     - A write sets the override value, and a write of 0 is refused. A read gives the trim in use.
   * - 4
     - STATUS
     - 7:0
     - 0
     - r
     - Status and phase, below.
   * - 5
     - SLOPE
     - 7:0
     - 0
     - r
     - SLOPE from the cold start.
   * - 6
     - MON
     - 0
     - 1
     - rw
     - Monitor enable.
   * - 6
     - MON
     - 1
     - 0
     - r
     - vc_low as last sampled.
   * - 6
     - MON
     - 2
     - 0
     - r
     - vc_high as last sampled.
   * - 6
     - MON
     - 3
     - 0
     - r
     - Disarmed, after a monitor hop that found its own band or a flag soon after a monitor hop.
       Cleared by an NCODE write.
   * - 6
     - MON
     - 7:4
     - 0
     - r
     - Monitor hops since reset, saturating at 15.
   * - 7
     -
     - 7:0
     - 0
     - r
     - Reads zero.

The read of BAND and TRIM is the code driven to the analog core, 16 and 8 during reset. The band stays
16 until the band table starts.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - STATUS bits
     - Name
     - Meaning
   * - 0
     - lock
     - Tracking lock found. Set through the injection test and in the locked state.
   * - 1
     - inj_lock
     - Locked with injection, after a passed test and 16 cycles of the flag.
   * - 2
     - fallback
     - Locked with the injector off, or cal_fail with the injector off.
   * - 3
     - cal_fail
     - Calibration or lock failed. The nearest band is held in fallback.
   * - 4
     - lol
     - Loss of lock seen. Cleared by an NCODE or CTRL write.
   * - 7:5
     - phase
     - 0 off, 1 bias, 2 band table and pick, 3 slope, 4 hop, 5 tracking, 6 injection test, 7 locked
       or cal_fail.

Departures from the plan
------------------------

The logic refines or differs from the architecture (Operation) in these points:

- The injection test watches inj_seen for 40 cycles after 8 cycles that are not watched, where the
  plan and design review case 2 give 32 cycles from the kick. At ss the model's inj_seen sample delay
  is 74.7 ps, about half a ring period near 6.5 GHz, so the held ring's step in lag when the kick
  lands can cross an n1 edge. A 32-cycle watch from the kick failed the test at N = 26 and 27 at ss.
  Forty cycles of 4 ps drift pass half a period at 4 GHz.
- The 16 cycles of the phase-lock flag are counted at the same time as the second on-frequency window
  rather than after it.
- cal_fail also sets the fallback bit, since the loop runs in fallback there, unless injection-only mode
  keeps the injector on.
- A write during the bias wait is taken at once rather than held, because nothing has been counted.
- A monitor hop from injection lock enables the injector without the active injection test, and a
  flag within 63 samples of a monitor hop disarms the monitor as a same-band re-pick does. The
  architecture names only the same-band case.
- A tracking or confirmation miss counts the table once more before cal_fail, which the architecture
  does not have. A 125 degree swing in 10 us moves the ring faster than the flag can follow in a hop.
- The plan takes the hop's band from the table, and design review case 15 scales the whole table by
  the drift that the check count shows and picks again. The logic carries the table to the new N by
  the ratio of the two N values, compared as products, and applies the drift to band b-1's entry only,
  in the too-slow test of the check count, before stepping one band.

Verification
------------

The logic bench (``benches/logic``) runs ``ashvel_model logic`` with the Verilated logic around the
loop model on the committed parameter files of tt, ss and ff, through cases of cold starts, hops,
failures, modes, overrides and writes, and prints failures and cases. The cold starts at N = 16, 24
and 30 also run from twenty starting phases of the ring spread over one divider period, so that the
table's counts are read on both sides of their means. It also runs the reset test
``benches/logic_reset.sv`` in Icarus, which checks all outputs for unknown values through two resets
and prints reset_unknown_outputs. The model bench prints hop_us, the longest hop from injection lock to
injection lock over every ordered pair of N codes, followed by each hop's monitor samples, and the
monitor hops of 1 ms swings over the corner's temperature range. The logic bench's monitor cases are
drifts of the ring at the rate of a 125 degree swing in 1 ms and in 10 us towards each threshold, one
with a hop at its start, thresholds at the landing point of a band pick, band override and cal_fail,
a flag that toggles on single samples, and NCODE hops to every N. The figures are recorded in Logic
runs.
