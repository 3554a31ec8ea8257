Design review
=============

The plan was reviewed before design work by reading and hand calculation, by reviewers who had only
the requirements and the plan. A second reading of the plan and the specification added cases 12 to
15. Nothing in either reading was simulated. Cases 16 to 21 come from a review of the first transistor
loop, which read its netlists, benches and recorded runs and ran short decks of the detector and pump.
Cases 25 to 30 come from a review of the loop closed at every corner, which read the benches' code and
the recorded runs, and cases 31 to 35 from a review of the plan for the logic, which worked hops, cold
starts and mode changes by hand; one of its claims was checked with a transistor run. Case 36 was found
in the transistor runs of the rebuilt loop bench. Cases 37 to 39 come from a review of the reverted
reference path, which reran that commit's loop bench at ss with its decks cut at 0.3 ns and compared
the step pairs line by line, and from a second seed set run on the pump bench. Cases 40 and 41 come from a
review of the loop model, which recomputed the rows from the committed parameter files, and cases 42
to 45 from a review of the window monitor's plan, which reproduced the band rule, slope count and trim
rule and worked where the rows hold and where a pick lands. That review of the loop model also found
the step agreement too weak to tell a loop gain 35% off (case 46) and two crossings whose operating
points fail (case 47), and more simulations in CI than cores, which is not in this table yet and stands
on the pending list as the CI budget. Cases 48 to 51 were met in the wire-load runs and at the
crossings. The table keeps each fault, how serious it is, the fix
now in the design, and the test or run that covers it. Where the covering part is not built yet, the
row names it and the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A binary bank of ideal capacitors cannot give two-band cover over the corners, because the
       capacitors swing against the transistors and the supply moves the ring by about 14%.
     - high
     - The bank is switched FinFET gate capacitance. Its span is sized from the spread s measured
       on the ring bench (span from band 1 to band 30 at least 2.08 s).
     - Ring bench, rows range_low and range_high at every corner and both temperature ends. The
       bench prints s as ``f_b16_v325_ghz`` per corner, and ``make ring-spread`` forms s.
   * - 2
     - With an injector that does nothing, inj_seen still holds after tracking lock, so injection
       lock would be declared.
     - high
     - Active injection test in the sequencer (pump held, one kick, inj_seen watched for 40 cycles
       after 8 cycles of settling, ``doc/sequencer.rst``). The loop bench also requires the
       first-cycle shrink of a 20 ps error to beat the pump alone by 0.3.
     - Loop bench injection leg (``acting``); logic bench cases with a dead injector at tt, ss and ff,
       in auto and injection-only mode (``runs/logic.md``).
   * - 3
     - The spur budget used D = beta m, but the retimer is clocked by the injected edge, so
       D = beta m / (1 - beta).
     - high
     - beta held to 0.2 to 0.4 and m to 4 ps.
     - Injector bench (beta), loop bench spur row; the model's test of the drift beta m / (1 - beta)
       (``model/tests/test_loop.cpp``).
   * - 4
     - Started from the fallback vctrl, the injection leg ends before the slow mode settles and the
       spur reads 8 to 17 dB low.
     - high
     - The spur counts only when the drift differs by less than 10% between the two halves of the
       window, otherwise the run is reported as not settled. The settled start from the model comes
       with the model.
     - Measurement tests of the settling rule on synthetic edges; loop bench spur figures.
   * - 5
     - The first-cut filter had too little phase margin once C3 and the sampling lag were counted.
     - high
     - R1 5 kOhm, C1 40 pF, C2 1.0 pF, R2 5 kOhm, C3 0.5 pF, with Icp 22 uA.
     - loop_filter holds these values. Model bench rows bandwidth_low, bandwidth_high and phase_margin
       (``runs/model.md``: 3.35 to 5.00 MHz and at least 54.2 degrees at tt, ss and ff).
   * - 6
     - A 64-cycle slope count is too coarse to set the trim.
     - high
     - 1024-cycle slope count at cold start, stored as Kvco/f.
     - Logic bench case with NCODE writes during the table and the slope, whose trim must equal a
       cold start's; the model's rows take the trim the logic sets (``runs/logic.md``).
   * - 7
     - The retimer output also clocked the routed logic, whose load moved m.
     - medium
     - div_clk has its own buffer in the retimer, and ref_delay copies only the detector-side buffer.
     - Ring and loop benches load div_clk with 2 fF until the flow reports the pin and wire load.
   * - 8
     - A band search that cannot succeed had no defined end.
     - high
     - Tracking timeout of 8 windows sets cal_fail, which holds until the next NCODE write or reset.
     - Logic bench case with a band search that cannot succeed at N = 30, which must set cal_fail and
       hold it in fallback, at tt, ss and ff (``runs/logic.md``).
   * - 9
     - Counting windows that open on the counted edges read 63, 64 or 65 in lock.
     - medium
     - Windows open and close on the reference's falling edge. On frequency is 64 +- 1.
     - Logic bench cold starts, hops and a reference step that must trip loss of lock, from the model's
       edge timing at tt, ss and ff (``runs/logic.md``).
   * - 10
     - Systematic static phase error terms had been added in quadrature.
     - medium
     - Up/down mismatch at most 2%, leakage at most 10 nA at 105 C, charge sharing at most 1 ps.
     - Pump bench, row static_phase_error (pending: the pump bench is not built yet).
   * - 11
     - The benches add to about 200 core-minutes against a 30-minute aim.
     - medium
     - The loop bench runs its two legs in parallel workers, and sweeps are make targets.
     - Recorded CPU time of each leg and the whole CI time in ``runs/``.
   * - 12
     - Injection enabled on a frequency count alone can capture a neighbouring ring edge when the
       released preset leaves the divider edge more than one output period off.
     - high
     - The sequencer must also see the detector phase error below about 30 ps for several cycles
       before enabling injection and again before inj_lock, and the hop time ends only when both hold.
     - Logic bench cases with the divider edge one ring period off after the counts, which must not
       enable injection before 16 cycles of the phase-lock flag (``runs/logic.md``).
   * - 13
     - A spur run from a drift that has not settled, with the pump offset left out of D, can pass a
       loop that misses -30 dBc.
     - high
     - Two transistor runs from different drifts, interpolated to the drift of zero net filter charge
       per reference cycle, and the pump offset in the budget for D.
     - Not built: the loop bench still reports an unsettled run as such (pending).
   * - 14
     - The injection-test kick into the pump node puts a transient across R1 that moves the ring by
       more than injection can hold in one cycle.
     - high
     - The kick is a switched capacitor that delivers a fixed charge to the node between R1 and C1,
       so vctrl steps without overshoot.
     - charge_pump kick output on the R1-C1 node; kick charge in the pump checks. The logic's
       injection test runs in every logic bench case that reaches injection lock (``runs/logic.md``).
   * - 15
     - A hop after supply and temperature drift uses a stale band table and can end in cal_fail
       although a band reaches the target.
     - high
     - Scale the table by the ratio of the check count to its entry, select again and recount, and
       rebuild the table once before setting cal_fail.
     - Logic bench cases of a hop with the ring at 0.96 and 0.90 of its calibration, which must end in
       injection lock, by the rescale and by the rebuilt table (``runs/logic.md``).
   * - 16
     - With DC currents equal within 0.8%, the detector and pump reached zero net charge with the
       divider 1.2 to 7.6 ps late over 0.20 to 0.45 V at tt and up to 11.0 ps at ss, which breaks the
       static phase error budget.
     - high
     - Both switch pairs are driven at equal depth through equal output inverters in the detector,
       and the leg gates are bypassed. The balance point is within 0.62 ps over the window at tt, ss
       and ff.
     - Balance sweep ``tools/pump_balance.sh`` (``runs/pump_balance.md``); pump bench, row
       static_phase_error.
   * - 17
     - The fallback leg was called locked while it still settled onto the pump's offset (halves of
       the last 32 cycles 2.1 ps apart).
     - high
     - The lock decision also needs the means of the two halves of the last 32 reference cycles
       within 0.5 ps (``ashvel_measure lock`` and ``settle``). The settling run of the two-run form
       runs 200 cycles in fallback.
     - Measurement tests of the settling rule; loop bench at tt, ss and ff (``runs/loop_corners.md``).
   * - 18
     - The drift budget left out the detector's balance point, and -30 dBc holds only for D up to
       about 4 ps.
     - high
     - The balance repair of case 16. D in both halves of the spur window and the spur are printed at
       every corner from a settled transistor run.
     - Loop bench, row spur and the figures drift_first_ps and drift_second_ps (``runs/loop_corners.md``).
   * - 19
     - The ring's tuning slope doubles across the vctrl window, which alone spans most of the
       bandwidth window.
     - high
     - No change to the ring. The logic chooses the band so that N fref falls in the upper half of its
       window and counts Kvco/f between the mid and high presets, where it is 1.02 to 1.22 per volt at
       every corner and temperature end.
     - Ring bench prints the local slope of every serving band (``runs/ring.md``); the logic counts
       the slope at cold start and the model's rows take its trim (``runs/logic.md``).
   * - 20
     - The lock runs never powered up the pump's bias and replica loop.
     - medium
     - The settling runs start the pump and bias from zero, 64 reference cycles of power-up before
       the pump runs, and a power-up check covers every corner and both temperature ends.
     - ``make powerup`` (``runs/powerup.md``); loop bench settling runs.
   * - 21
     - Each transistor leg took over 30 CPU minutes.
     - high
     - Two-run form at every corner: a settling run with a phase model of the ring, divider and
       retimer fitted at the corner, then transistor runs of 10 and 36 cycles from its settled state.
       The ring bench runs its serving bands only. The whole-transistor legs stay as
       ``make loop-full``.
     - CPU of every run in ``runs/ci.md``.
   * - 22
     - The pump's replica and unit sources were too small for the mismatch of the kit, and half of the
       seeds did not lock.
     - high
     - Eight-unit replica, 4-fin l160 sources, an eight-unit dump follower, the amplifier's slew aid.
     - Pump bench at every corner, open-loop seed balance (``runs/pump_bench.md``).
   * - 23
     - The preset switches leaked 23 nA into vcp at ss and 105 C, 5 ps of static phase error.
     - medium
     - rvt l40 transmission gates.
     - Operating-point leakage deck (``runs/pump_bench.md``); loop bench at ss.
   * - 24
     - The pump's sources ran at a gm/ID near 20, so a leg against the replica differed by about 10% in
       one seed, and the static phase error at ss was 11.05 ps against 10 ps.
     - medium
     - Sources, replica and the pbias diode at 8 fins and l320 a unit, four times the area at the
       same W/L.
     - Pump bench at every corner (``runs/pump_bench.md``, run 3); power-up at 0.45 V.
   * - 25
     - The injection settling run ended inside its slow mode. It ran 64 cycles and settled at 1.70,
       -3.04 and 3.55 ps against 0.47, -0.63 and 0.22 ps in fallback (tt, ss, ff), although the loop
       puts the detector at the pump's balance point in both modes, and the halves rule passed at a
       drift of 0.005 ps a cycle.
     - high
     - An injection run is settled only when its error is within 0.3 ps of the fallback run's and vctrl
       moves by less than 1 uV a cycle. The slow mode takes about a thousand cycles at ss, so the
       settling run starts where held runs of the fitted phase model put the injection-locked error at
       the fallback error. The spur run starts from the settled state.
     - Loop bench at every corner (``settle_injection``); measurement tests of the rule and the fit.
   * - 26
     - The settling runs started at the lock point, so frequency acquisition was never run. At ss the
       lock point was 0.348 V against a mid preset of 0.309 V.
     - high
     - The fallback run starts from the band of the sequencer's rule, vctrl at the mid preset as the
       supply scales it, the bias from zero and a 20 ps error, and must end inside the 30 ps enable
       window. The settled states, which take hundreds of cycles more, are shown by runs that start in
       lock, with injection enabled inside the window.
     - Loop bench at every corner (``acquire_fallback``, ``fallback_window_cycles``).
   * - 27
     - The transistor step check passed any correction of the right sign, so a pump at 1% of its
       current would pass.
     - high
     - The difference of the stepped and reference runs must shrink over ten cycles by at least half of
       what the bench's stand-in removes from the same start and step (the oscillator core in fallback,
       the fitted phase model with injection).
     - Loop bench at every corner (``model_removed_*``); a measurement test with a weak correction
       that must fail.
   * - 28
     - The reference path fails at a legal crossing. At ss, -20 C, 0.665 V with passives at 1.2 the
       ref_buffer edges take 55 to 59 ps and the injector pulse 68.8 ps, with beta 0.688 and a path
       mismatch of 33.2 ps, so D is about 73 ps.
     - high
     - ref_buffer's sources take a current from cp_bias, and the injector's pulse, beta and the path
       mismatch are held to their budgets at every corner and crossing.
     - The reference path work (pending, ``crossing_ref_buffer``); the loop's spur at that crossing,
       outside CI.
   * - 29
     - The injection-acting rule asked for a first-cycle shrink 0.3 above the pump alone, which forced
       beta to 0.55 at tt and 0.67 at ff, past its budget of 0.4.
     - medium
     - The rule is a probe beta of at least 0.2 and a first-cycle shrink at least 0.15 above the pump
       alone. The injector returns to beta 0.2 to 0.4 with the reference path work.
     - Loop bench at every corner (``injection_acting``); the injector's beta (pending,
       ``injector_beta``).
   * - 30
     - A swing from 105 to -20 C at a fixed band at ff puts the lock point in the knee of the tuning
       curve, where the loop gives about 1.8 MHz and 40 degrees, and the counts cannot see it.
     - medium
     - Hops re-pick the band, the model records the bandwidth at lock points reached by drift, and a
       tuning-voltage window monitor is the first addition after the specification.
     - The model bench prints the drift case as a note beside rows bandwidth_low, bandwidth_high and
       phase_margin (``runs/model.md``: 1.39 to 1.74 MHz and 33 to 58 degrees at the low preset).
   * - 31
     - The logic sees only div_clk counts and inj_seen, so it can declare lock with the divider edge
       one ring period off, and injection can then capture the neighbouring ring edge.
     - high
     - A phase-lock flag of the pfd, set when the two edges fall within about 30 ps and read on the
       falling reference edge. The sequencer needs 16 clean cycles of it before injection and again
       before inj_lock.
     - The phase-lock flag of the pfd (``runs/phase_lock.md``); logic bench cases with the divider
       edge one ring period off after the counts and with the flag forced high while pump_en is low
       (``runs/logic.md``).
   * - 32
     - The injection test's kick drives the ring early, to the injector's weak side. A transistor run
       at tt from the settled state showed a ring 12 ps late losing 0.50 of its error in the first
       cycle and one 18 ps early only 0.14.
     - medium
     - The kick moves the ring late, about 0.1% of frequency, and an equal kick undoes it after the
       test. The injector bench measures beta against lag of both signs over +-30 ps for the model.
     - The detector and pump work (pending, ``injection_test_kick``) and the injector bench (pending,
       ``injector_beta``).
   * - 33
     - The preset drives vcp alone, so C1 follows through R1 in about 290 ns at tt and 420 ns at ss,
       and a count taken on it reads about one count high.
     - medium
     - The preset drives vc1 as well, so vctrl settles to half a count within 0.1 us.
     - The preset settling deck at every corner, temperature end and crossing (``runs/preset.md``);
       the model's hop rows.
   * - 34
     - The upper-half band rule had a gap. At tt, N = 24, band 11 reads 64 and band 12 reads 60, so
       neither qualified and the calibration failed at 6 GHz.
     - high
     - Band b is chosen when its count is at most the target less one and its faster neighbour's is at
       least the target. The loop bench's band search picks the same band.
     - Loop bench band search; the model bench's hops over every ordered pair of N codes at each
       corner, and the logic bench's cold starts at N = 16, 24 and 30 (``runs/logic.md``).
   * - 35
     - An NCODE write during cold start hops on a band table or slope not yet counted, so the trim
       saturates.
     - high
     - A write during cold start is latched and served after the slope count.
     - A logic bench case with NCODE writes during the band table and the slope count at tt, ss and ff
       (``runs/logic.md``).
   * - 36
     - The transistor spur run starts from the phase model's settled injection state, but on the
       transistors the injection-locked error relaxes within five cycles to 3.7, 0.45 and 2.5 ps (tt,
       ss, ff) against fallback errors of -0.31, -1.08 and 0.24 ps, and then moves by about 0.02 ps a
       cycle, so the transistors' own slow mode is not settled in the spur window and D may still move.
       The model was fitted on beta, and its injection-locked error differs from the transistors' at
       the settled vctrl.
     - medium
     - Two short transistor runs, the first where the probe's error moved by the law's slope over the
       probe's beta meets the fallback error and the second with vctrl moved by the held runs' slope
       for the first one's gap, and a secant through them, place the step and spur runs. With the
       filter held through the ring's start, the spur runs sit -0.08, -0.11 and -0.02 ps from the
       fallback error (fresh-clone CI of 2026-12-22 at 03:34).
     - Loop bench (``injection_check``, ``spur_error_gap_ps``).
   * - 37
     - From a zero start the replica path puts a pulse on ref_pfd about 30 ps into every deck (0.377 V
       at ss and 0.401 V at ff, 105 C, 0.665 V, over the 0.33 V threshold). The detector is held in
       reset until pump_en, so the loop ignores it, but the measurement counted it as the first
       reference edge. Both runs of a step pair then reported the same first error, and the probe's
       skip of one cycle read beta 0.476 at ss instead of 0.348.
     - high
     - Detector errors are taken from reference edges after the start of the pump's window (with the
       pump held, after the reference's first edge), and a missing or extra edge inside the window
       fails the measurement. The logic must ignore the phase-lock flag while pump_en is low.
     - Measurement tests with a start-up edge and with a missing edge (``[window]``); loop bench at
       every corner (probe beta 0.348 at ss, signoff sim of 2026-12-22); logic bench case with the flag
       forced high while pump_en is low (``runs/logic.md``).
   * - 38
     - ref_delay is matched by trimming (a 76-fin pull-down where a 1/32 copy of the injector would
       have about 3, an 11-fin stage 3 load) and had never been run over seeds, while the spur budget
       rests on m through D = beta m/(1 - beta).
     - medium
     - m is run over the pump bench's 20 seeds at tt and ss: 9.2 and 9.0 ps at 3 sigma, so the spur
       budget does not hold with m at 3 sigma. The retimer and its copy in ref_delay carry most of it
       and are to be sized up together.
     - ``make path-mismatch`` (``runs/path_mismatch.md``); pending, ``path_mismatch_seeds``.
   * - 39
     - The static phase error row is met by the luck of the seed set. Seeds 101 to 120 at ss give
       10.13 ps (mean -1.55 ps, sigma 2.86 ps) against 7.78 ps on the bench's seeds 1 to 20.
     - medium
     - The largest contributors to sigma at ss are to be sized down so that |mean| + 3 sigma holds
       7.5 ps on the bench's seeds. A first sizing met it but disturbed the loop at every pump enable
       and was taken back out.
     - Pump bench at every corner; the second seed set outside CI (``runs/pump_bench.md``, run 5);
       pending, ``static_phase_error_margin``.
   * - 40
     - The tracking rows were taken at the calibrated lock points only, while the counts stay in lock
       down to the window's end at 0.20 V. At ff, N = 16, band 29, trim 4, a lock point from 0.20 to
       0.2625 V gives 0.96 to 1.06 MHz and 25 to 27 degrees, and a 125 degree swing at a fixed band
       carries the lock point out of the window.
     - high
     - A window monitor on vc1 (``vctrl_monitor``) starts a hop to the same N when the lock point leaves
       the window. The rows are taken at every lock point between the thresholds widened by their
       tolerance and a monitor period of drift, every band the rule can choose at either temperature
       end, with the trim counted at one end and the ring at the other. With no monitor the drift to
       0.20 V is printed as a note (0.53 to 1.06 MHz).
     - Model bench rows over the monitored window at every corner; logic bench drift cases at 1 ms and
       10 us a 125 degree swing (``runs/logic.md``); monitor bench (``runs/monitor.md``).
   * - 41
     - Stale text. The injector's Npd2 comment said it equalled the n side after the n side went to 6
       fins, and two pending rows named facts that the tool notes now carry.
     - low
     - The comment gives the device's part in the pulse delay. ref_delay's copy matches the injector
       device for device, so its "as injector" comments stand. Neither pending row is on the list.
     - Reading.
   * - 42
     - No low threshold served ss. The knee does not move with the supply while the presets do, so with
       the slope counted at one temperature end and the ring at the other the rows failed 8 mV below
       the mid preset, and a pick whose count read one low landed below that.
     - high
     - A band rule margin of two counts, the trim product raised from 430 to 500, thresholds held to 5 mV
       at 3 sigma, and the window top taken as 0.45 V at 0.665 V scaled with the supply. Each lever
       tried is recorded. Every landing now lies 9.6 mV or more inside each threshold against 6 mV, at
       every corner.
     - ``ashvel_model window`` and ``tools/window_levers.sh`` (``runs/window.md``); model bench rows;
       logic bench case of NCODE hops to every N landing between the thresholds.
   * - 43
     - Some monitor hops never end. A threshold at a landing point, band override and cal_fail all
       give a re-pick that cannot change the band, so the loop would hop every 2.6 to 2.8 us.
     - high
     - A monitor hop whose re-pick is the band in use stops there and disarms the monitor until the
       next NCODE write, and so does a flag within 63 samples of a monitor hop. The monitor is disarmed
       in cal_fail, under band override and with MON enable clear.
     - Logic bench cases of a threshold at the landing point (high and low), band override and cal_fail,
       and a flag that toggles on single samples.
   * - 44
     - A monitor hop is unseen and can chain. An NCODE hop landing under the low threshold regains
       injection lock, loses it to a monitor hop and regains it at 4.4 to 4.6 us, and the check count
       runs the stale band at the mid preset.
     - medium
     - MON holds the enable, both flags as last sampled, the disarmed bit and the count of monitor hops.
       A monitor hop counts the neighbour on the flag's side first and scales the table by its drift.
       The band rule's margin keeps every NCODE hop inside the window. The hop row follows each NCODE
       hop for six monitor samples and adds any monitor hop, and it includes the monitor hops of 1 ms
       swings over the temperature range.
     - Model bench hop_us (no NCODE hop followed by a monitor hop at any corner); logic bench case of
       NCODE hops to every N; Catch2 test of MON.
   * - 45
     - A small input pair cannot meet the threshold tolerance: a 4-fin pair gives 53 mV at 3 sigma,
       where 5 mV needs about 450 fin-lengths a side.
     - medium
     - Each comparator has a preamplifier whose input pair is sized from its offset, and the
       preamplifier runs all the time so that a decision takes no channel charge from vc1.
     - Monitor bench over 20 seeds at every corner (``runs/monitor.md``).
   * - 46
     - The step agreement cannot tell a loop gain 35% off. With every pump current of the tt
       parameter file scaled by 0.7 or 1.4, the model's own +-20 ps step of 11 edges agrees with the
       unscaled one within 18.3% and 18.6%, and the step runs only at trim 8 near 6 GHz, where the rows
       are not decided. At ff the model removes 0.85 of the fallback step against the transistors' 0.95.
     - medium
     - A second step pair runs at the lowest lock point of the rows that the corner's own temperature
       holds, long enough that a gain 30% off fails, and the ff gap is traced to its block.
     - Loop bench note beside the agreement rows; pending ``review_step_agreement`` until the pair
       runs in CI at every corner.
   * - 47
     - Two crossings stop on operating points. Flops A and B of the phase-lock flag are latch loops
       with no reset, so the detector deck at ss, -20 C has two DC solutions and failed with a
       singular matrix, and the kick deck at ff with passives 1.2 found no operating point.
     - medium
     - pump_en low sets both flops, so the flag reads low until the first decision after the enable
       and has one DC state. The detector, balance and flag decks start from that state. A model deck
       whose operating point fails is run once more with noopiter, which took the kick deck at ff
       with passives 1.2 through.
     - Model bench at the four crossings (``runs/crossings.md``, 2026-12-24); pump balance at ss,
       -20 C; loop bench at tt.
   * - 48
     - The ring bench's two-band cover read 8.17 GHz at tt, 105 C at double wire load, 8.9% above
       7.5 GHz, because its walk left out the fast side's deciding band.
     - low
     - The fast side's deciding band is run in full and kept (8.64 GHz at the same point).
     - Ring bench at every corner and both temperature ends, at 1x in CI and at 2x in
       ``doc/wire_load.rst``.
   * - 49
     - The rows at ff were read above the measured tuning rows: the monitor's high threshold is
       0.459 V at ff and the tuning and pump rows stopped at 0.45 V, so the worst case (3.82 MHz,
       56.4 deg) was on the extension of band 27. The model's reader now refuses a vctrl outside the
       rows on the command line.
     - medium
     - The model bench's tuning and pump rows reach the window's top, 0.45 V at 0.665 V scaled with
       the supply (3.47 MHz and 54.9 deg at ff). The margin of 4.9 deg is under a tenth of the
       limit.
     - Model bench rows at every corner; Catch2 tests of the reader's range checks.
   * - 50
     - One held ring noise point read 1.8e3 V/rtHz from the gate-current noise of a ring device at
       a single bias, and the fallback jitter at ff read 2.4e12 ps.
     - medium
     - A held phase whose node noise is 1000 times the median of its node's phases is run again with
       the nodes 0.5 mV higher, and the bench fails if the repeat is still out.
     - Model bench noise rows at every corner.
   * - 51
     - The inj_seen sample lands on a ring edge at high N. It comes 67.3 ps after the gate at ss,
       -20 C (within 0.7 ps of half a period at 7.5 GHz) and 72.2 ps at tt with double wire load
       (half a period at N = 28 is 71.4 ps), so the injection test fails there and hops end in the
       20 us time-out.
     - high
     - Not mended yet. The sample must come no later than about a third of the shortest period at
       every corner, crossing and load.
     - Model bench hop_us at the crossings (``runs/crossings.md``) and at 2x (``doc/wire_load.rst``);
       pending ``inj_seen_sample_ss`` and ``wire_load_hop``.
   * - 52
     - At ss, N = 30 a count one low by the divider's phase failed a working band's reach, ending
       cold start in cal_fail.
     - high
     - The faster neighbour is taken when it reaches.
     - Logic bench cold starts at twenty phases.
   * - 53
     - The port table did not give the first write cycle after reset, so an early NCODE write was
       lost and the clock locked at N = 24.
     - medium
     - The rst_n row gives the third rising ref_clk edge.
     - Read from the RTL.
