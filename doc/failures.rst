Design failures
===============

Each failure met while building the first cut, with its cause and the fix now in the design. Runs are
plain decks or bench runs at the named corner, all made on 2026-12-20.

Ring
----

- **Bank spanned only 1.67 times.** The unit capacitor had its drain, not its gate, on the ring node
  (terminal order). With the gate on the ring node the bank spans about 5 times.
- **First core too fast.** A 512-fin core ran band 0 at 17 GHz for 2.8 mW. The core was doubled to
  1024 fins, so that its own load sets band 0 near 12 GHz.
- **Fine range too wide.** The larger core was more starved and gave 26 to 30%. The footer and
  bypass sizes were rebalanced to about 19%.
- **Range placed too high.** Band 30 sat at 4.15 GHz at tt, which would miss 4.0 GHz at ff and
  -20 C. The bank unit grew from 250 to 290 fins.
- **Start-up by .ic failed.** With the real loads on the ring the transient operating point did not
  solve. The ring bench kicks n1 with 20 fC instead.
- **Operating point did not converge at 105 C.** The open bank units and the latches of the loads
  have no DC path, and OSDI devices add no gmin. The ring bench adds a 1 GOhm shunt on every node
  (10 GOhm still failed at tt, 105 C, band 12 at 0.20 V).
- **Time step too small at ff.** A 4 ps step limit stopped on the slow bands. The ring bench held
  1.5 ps then, and now holds 5 ps with a 0.2 fF shunt capacitance on every node (``cshunt``).
- **ISF kicks of 10 fC out of the linear range.** Against 5 fC kicks, 10 fC moved g by up to
  3.5e12 rad/C at two phases, near half its peak (ring noise deck, tt, 2026-12-23, FARM_NGSPICE=1).
  The bench kicks 5 fC, which agrees with 2.5 fC within 4% of the peak (``runs/noise.md``).
- **A kick near a crossing added crossings.** With 5 fC kicks the run with kicks had more node
  crossings than the run without, and the edge pairs lost their order at 3.7 ns (tt, 2026-12-23). A
  kick into n1 while it fell through vdd/2 pushed it back over the level. A crossing now counts only
  after the node has moved 20% of vdd/2 away from the last one.
- **Bias replica noise counted at the carrier.** The first noise rows took every device's thermal
  noise at 100 MHz through the rms of the ISF. The header bias replica's noise reaches the nodes
  through pbias, whose pole is near 1.5 GHz at tt, so it is gone at the carrier and its harmonics,
  and the thermal part of S_phi read 20% high (ring noise decks, tt, 2026-12-23, FARM_NGSPICE=1).
  Thermal noise still there at 10 GHz now goes through the rms and the rest through the dc of the
  ISF product.
- **Held ring runs dropped two phases.** The held ring deck ran 19 of 21 phases, because ``compose``
  read the node voltages "0.010272 -0.000878" as one difference. The voltages now go in 1 V high and
  are taken back down in the deck.

- **Shorter tuning runs read high.** For the model bench's tuning rows, runs of five periods with the
  frequency from the 3rd to the 5th rising crossing read 0.28% high on average and up to 1.09% against
  the 4th to 7th crossings, over the 120 rows at tt (2026-12-23, FARM_NGSPICE=1). That is most of a
  64-cycle count (1.6%), so the rows keep the ring bench's seven periods.

- **The two-band cover at double wire load read 8.17 GHz at tt, 105 C.** That is 8.9% above 7.5 GHz.
  The walk ended the fast side at its first band whose 0.20 V run lay above 7.5 GHz and left that
  band out, so the cover stopped at the top of the next slower band, which the doubled load lowers
  most. The band was there all along. The deciding band is now run in full and kept, and the cover
  reads 8.64 GHz at the same point (ring bench, tt, wire_scale 2, FARM_NGSPICE=1, 2026-12-24).

Divider and retimer
-------------------

- **Charge sharing in the TSPC first stage.** With the clock pmos on the supply side, the data
  stack's inner node shared charge onto the dynamic node while fin was high, and cell 1 glitched at
  9 GHz (tt). The clock pmos now sits next to the dynamic node in every first stage.
- **No DC operating point with four cells.** The floating dynamic nodes gave NaN. Decks that hold the
  divider start with uic and power up from zero.

Detector, pump and bias
-----------------------

- **Up/down mismatch of 8 to 9% at ss.** The sources' output resistance at 0.665 V set it, and longer
  channels did not help. A replica loop now moves the down gates until a replica midpoint equals the
  output.
- **Replica amplifier lost its loop at 0.45 V.** An nmos input pair had no headroom. It is a pmos pair
  with an nmos mirror load.
- **Mismatch over 2% at trims 1 and 15.** One shared switch dropped a different voltage per unit than
  the replica. Each leg has its own switch, one fin per unit.
- **Switching offset that moved with vctrl.** With DC currents equal within 0.8%, the detector and
  pump balanced with the divider 1.2 to 7.6 ps late over 0.20 to 0.45 V at tt and up to 11.0 ps at ss.
  The down dump switch turned off one inverter before its output switch turned on, and the up output
  switch turned off one inverter before its dump switch turned on. Each source drain then swung by up
  to 0.36 V, by an amount set by vctrl, and kicked its unbypassed leg gate by up to 50 mV. The detector
  now drives all four switch gates through equal output inverters, fed by a pass gate on one path of
  each pair and an inverter on the other, and each leg gate has 8 fF a unit to its rail. The balance
  point stays within 0.62 ps over the window at tt, ss and ff (``runs/pump_balance.md``).
- **Reset pulse 46.2 ps at ss.** The pump path check gave 46.2 ps on the first-cut detector. NOR
  pull-downs of 3 fins and an 8-fin enable stack give 26.2 to 43.5 ps.
- **Reset pulse 68 ps at ss.** Small devices, wire load and the output load inside the loop. The
  reset loop reads the internal nodes, and the delay is eight slvt inverters of 4 fins.
- **Kick charge 39 fC at ss.** The sharing switches were too slow. They are wider, with the sharing
  gate at rvt and 40 nm against leakage.
- **Kick towards the injector's weak side.** The first injection-test kick shared 142 fF, precharged to
  vdd, into vc1. That raised vctrl, so the ring ran fast and drifted early, where the injector is weak
  (at tt it removes 0.50 of a 12 ps late error in the first cycle and 0.14 of an 18 ps early one). Its
  charge also followed the level of vc1 and the corner (59 fC at ss, 49 fC at ff against 57 fC), and its
  switches leaked 2.2 nA (ss) and 3.3 nA (ff, 105 C) into the filter. The kick is now a 56 fF capacitor
  from vc1 to a static inverter output that sits at vdd while pump_kick is low. Asserting pump_kick
  takes Ck times vdd out of vc1 and releasing it gives the same charge back, with no switch on the
  filter (runs/kick.md).
- **Kick read 5 to 14% off by the kick deck.** Read 30 ns after each step, the new kick gave -0.81 to
  -0.84 mV and +0.87 mV back from a start with uic, and -0.90 and +0.86 mV from an operating point (tt,
  2026-12-22, FARM_NGSPICE=1), against Ck vdd/(C1+C2+C3) = 0.94 mV. The pump output node with C2
  settles through R1 with a time constant of about 12 ns, not 5 ns, so the reads came before the end of
  the step, and with uic the bias was still powering up. The deck now starts from its operating point
  and holds each level for 120 ns, and reads 0.944 and 0.942 mV.
- **Preset taps 45 mV off.** The enable switches were about 730 Ohm. They were widened and the tap
  resistors corrected.
- **Phase-lock flag threshold too long, then too spread.** With six slvt l40 inverters after the
  leading-edge nand the flag changed between 40 and 50 ps at tt (flag deck, 2026-12-22). Four stages
  put it at 29.1 and 28.4 ps at tt, but at 45.8 and 40.6 ps at ss, 105 C and 20.3 and 19.4 ps at ff,
  -20 C, a spread of 2.4 against the 2.0 of the 20 to 40 ps budget (``runs/phase_lock.md``). Two rvt
  l40 stages in the lagging clock path with four more slvt stages in the delay brought ss to 30 to
  35 ps but ff, -20 C to 10 to 20 ps, because rvt slows at the cold end. With slvt flops, six slvt
  l40 stages of two fins read 20 to 25 ps at ff, -20 C and 40 to 50 ps at ss, and twelve slvt l20
  stages of two fins 25 to 30 ps and over 50 ps (the coarse offsets alone). The four-stage flag was
  replaced by a starved ramp on a cp_bias current (the entries on the second design below).
- **Operating point lost with the flag's flops.** The flag deck found no operating point at tt, -20 C,
  and the balance deck none at ff. The flops' nodes now have start values at a locked reading in both
  decks and in the pump bench, and the balance and flag decks take rshunt 1e10, as the core decks do.
- **A tap shorted the evaluate stack.** A trial with one inverter on each of rb and db named its
  outputs rb_n and db_n, which are the evaluate stacks' inner nodes, so the flag never cleared at tt
  and the balance point moved. Every flag net now has a name of its own.
- **The flag moved the balance point at ff.** The one-fin taps on rb, db, dl1, ra and da lengthen the
  reset pulse by 0.9 to 1.2 ps and move the balance point at 0.325 V by +0.57 ps at ff (+0.07 ps at
  tt, +0.17 ps at ss), against 0.3 ps. Equal inverters on rb and db in place of the nand moved it by
  +0.49 ps. The second design taps up and dn and the keeper senses instead (below).
- **The flag deck's step limit moved the late side.** At a 20 ps limit with guard corners the late
  threshold at tt read 28.43 ps, and 25.27 ps with a different shunt conductance. At a 1 ps limit it lies
  between 24.95 and 25.62 ps, while the early side is unchanged. The first design's late-side figures
  can therefore be about 3 ps high (``runs/phase_lock.md``).
- **Second flag design: the ramp was loaded by its own source.** The threshold is now mostly the time
  a copy of a cp_bias current (new ``flagbias`` diode) takes to pull a node down from vdd. With the
  source at 16 fins l640 and 8 fins of slvt gate load the node fell by only 20 mV in the 80 ps before
  the reset (flag deck, tt, 2026-12-23, FARM_NGSPICE=1), because the long source's own capacitance
  on the node was about 7 fF. At l160 the same W/L (4 fins, 11 uA) took the node to half supply in
  34.4, 36.4 and 33.0 ps at tt, ss and ff. The source is now 8 fins at l160 with no added gate load.
- **Second flag design: the flop's setup scaled with the logic.** With three inverters after the
  ramp and a four-stage clock chain from the lagging edge the threshold read 38.5/35.3 ps at tt,
  44.6/40.6 ps at ss and 34.8/34.7 ps at ff (early/late, flag deck at a 20 ps step limit,
  2026-12-23, FARM_NGSPICE=1). The ramp itself moved by under 4 ps, and the rest was the master's
  setup. Two more stages in the clock chain take a logic delay back out of the threshold, and the
  nand and nor stacks were split into halves of opposite order so that neither input is the faster
  one. That gave 29.1/25.3, 29.7/29.6 and 27.9/25.3 ps (the late sides low from the last cycle, below).
- **Second flag design: the taps on ra and da lengthened the reset pulse.** With one-fin inverters on
  ra and da the reset pulse at 0.325 V was 33.3, 44.1 and 26.8 ps at tt, ss and ff, 0.3 to 0.4 ps
  longer than without the flag, because the end of the pulse waits for ra and da to clear. The
  falling reference clock of flop B is now taken from rak, the keeper sense of ra, with an equal tap
  on dak, and the pulse reads 32.9, 43.7 and 26.5 ps, as without the flag (``runs/phase_lock.md``).
- **Second flag design: the reading depended on the last cycle.** At tt the late side read 25.27 ps
  with the deck's offsets in their usual order, at a 20 ps and at a 10 ps step limit, and lay between
  30.00 and 30.24 ps with the offsets in rising order at 1, 5 and 10 ps. With a locked cycle before
  each measured one the flag still read locked at 28.98 ps, and after an unlocked cycle (-50 ps) it
  read unlocked from 27.48 ps, although the two decision cycles' waveforms agreed within 0.1 ps (flag
  deck, 2026-12-23, FARM_NGSPICE=1). The master's hold was a clocked inverter, whose inner node floats
  at the last reading while the master is open and pushes the next decision towards it as the hold
  closes. A slave fed through two inverters and cleared before each decision did not change this.
  The hold is now an inverter and a pass gate, and after a locked or an unlocked cycle alike the flag
  reads locked at 27.98 ps and unlocked at 28.46 ps on the late side (26.56 and 27.08 ps early). At a
  1 ps and a 20 ps limit the brackets then agree within 0.05 ps on both sides, so the deck stays at
  20 ps. The first design's flop had the same hold, which may be the cause of its step-limit entry
  above (not run again).
- **Second flag design: the threshold too spread over mismatch seeds.** The corners read 24.84 to
  30.20 ps, but over 20 seeds of pfd and cp_bias the early side fell to 19.35 ps at tt and 18.21 ps at
  ss (sigma 3.4 to 3.9 ps, flag deck, 2026-12-23, FARM_NGSPICE=1). The one-fin flagbias diode and the
  one-fin taps, gates and ramp inverters set the spread, and drawing cp_bias or the pfd alone moved
  seed 14 out. The third design has two fins on the taps, the nand and nor, the first two ramp
  inverters and the first four clock stages, the diode at 4 fins l640 and the ramp source at 7 fins.
  The seeds then read 22.17 to 32.84 ps at tt and 25.21 to 37.79 ps at ss, every one in the window,
  but the sigma is still 2.4 to 3.0 ps. With cp_bias alone drawn the seeds at tt spread by 2.1 ps, most
  of it from the core mirror diode, the reference device and the flag's own 16-fin leg of the core
  mirror, so the ramp now carries the spread of the reference current itself. The corners spread a
  little more (24.20 to 32.59 ps), because the diode is now longer than its copy
  (``runs/phase_lock.md``).
- **Flag deck stopped before the first edge for one seed.** Seed 13 at ss stops on bias_en with a time
  step too small at 0.09 to 0.11 ns, at the deck's 20 ps step limit, in both the second and the third
  design. At 10 ps it runs, so ``tools/phase_lock.sh`` repeats a failed run once at 10 ps.
- **Larger pump sources lost vctrl after the enable.** The first attempt at the static phase error
  (sources at 16 fins and l640) made every loop run lose 0.5 to 0.7 mV of vctrl after the enable. A
  plain deck started as the loop bench starts its transistor runs (``benches/pump_enable.sp``, 2026-12-23)
  lost up to 0.55, 0.66 and 0.50 mV over the first five cycles at tt, ss and ff, against at most
  0.08 mV for the pump before. The uic start leaves every device's internal nodes at zero, and at t = 0
  they kick the pmos gates towards vdd (pbias from 0.34 to 0.68 V at ss). With four times the gate area
  on one unit of diode current, pbias was still 49 mV high at the enable, the 22 uA dump follower let
  the dump node sit 155 mV below out, and every switch-over moved the source drain nodes' charge times
  that offset into out. From the whole deck's operating point the same pump lost at most 0.010 mV. The
  pbias diode now runs four units, the default leg's gate switches are 4-fin lvt and the follower tail
  sixteen units, which leaves at most 0.040 mV (``runs/pump_bench.md``, run 6).
- **Follower loads out of headroom at 0.45 V.** With the dump follower's tail doubled to 44 uA and its
  mirror loads at 32 fins and l160, the balance point at ss and vcp 0.45 V went from 1.67 to 3.04 ps
  (``tools/pump_balance.sh``, 2026-12-23), over the 2 ps budget. The loads need more Vsg at twice the
  current, and the dump node sits at out. At 64 fins they keep the density of 22 uA in 32 fins, and the
  balance point is 1.75 ps.
- **Pump bench operating point at ff with the larger follower loads.** The whole deck's operating point
  stopped on a singular matrix at the detector's div side at ff (2026-12-23). The bench now solves it
  again with a 1 GOhm shunt after a failure, which found it. The runs keep 10 GOhm.
- **The flag's flops held up the noise slew run.** The edge slew transient of the noise rows spent
  11 s of CPU on its operating point at tt, through gmin and source stepping, and 1.9 s without the
  detector (2026-12-23, FARM_NGSPICE=1). The run now takes the detector without its phase-lock flag,
  which loads only up and dn and not the input stages it reads, and takes 6.5 s in all.

- **Kick charge short of its release at ss.** Held for 2 ns a level, the kick took 44.4 fC out of vc1
  at ss and its release gave back only 42.5 fC (model bench kick deck, 2026-12-23, FARM_NGSPICE=1),
  because the plate's 2-fin rvt pull-up has not finished at ss. Held 5 ns a level, the two agree within
  0.01%.
- **Pump current sweep on KLU at ff.** The model bench's dc sweep of the pump copies found no
  operating point at ff with KLU (singular matrix at a down leg's gate switch, gmin and source stepping
  failed, 2026-12-23), as the pump bench's operating point did before. The sweep runs on the default
  sparse solver, at about 20% more CPU at tt.
- **Flag threshold from the race margin alone reads 11 ps low.** The flag compares the delayed leading
  edge (lead_late) with the lagging edge's clock (lag_ck). Taking the threshold where their crossings
  meet gave 16.9 and 17.6 ps at tt, but the flag still read locked at 27 ps, with lead_late about 9 ps
  ahead of the clock, because flop A's master needs that long to take a rising input (2026-12-23). At ss
  the lead at the flip was 17.5 ps. The model bench reads each side 3 ps either side of the zero-margin
  estimate plus a third of the reset pulse, and moves the readings by 9 ps while they all read alike.
- **The flag's flops had two DC states.** The slave of flop A (far and near with its clocked-inverter
  hold) and the slave of flop B (flag_b and flag_hold) are latch loops that nothing set, so the
  operating point had two solutions. The model bench's balance deck at ss, -20 C stopped on a singular
  matrix at lag_ckb and then a time step too small (Design review, review of the loop model, finding
  36), and the decks had held a locked reading by nodesets. A 2-fin pmos on far and one on flag_b,
  gated by pump_en, now set both flops to the unlocked reading while the pump is off, when rst holds
  ra low and both masters are open onto driven nodes, so phase_lock is low until the first decision
  after the enable. The detector, balance and flag decks start with pump_en low and raise it at
  0.3 ns. The flag thresholds, balance point and reset pulse at tt, ss and ff read as before within
  0.01 ps, and a locked flag went low within the 2 ns that pump_en was held low at tt, ss, ff and
  three of the crossings (detector deck, 2026-12-24, FARM_NGSPICE=1, ``runs/phase_lock.md``).

Reference path, injector and output buffer
------------------------------------------

- **Pump bench lost its operating point.** With the flag's flops in the detector and the pump sources
  at l640, KLU stopped in the whole deck's operating point at tt and ss (fresh-clone CI of 2026-12-22 at
  21:33). The default sparse solver finds it, so the bench's operating point no longer takes KLU, and
  its runs still do.
- **Static phase error met by the luck of the seed set (first attempt reverted).** The pump bench gave
  7.78 ps at ss on its seeds 1 to 20 but 10.13 ps on seeds 101 to 120. Runs with the offsets on one
  device group at a time put 1.74 ps of the 2.15 ps sigma on the default leg and replica sources, 0.95
  ps on the dump follower and about 1.3 ps on the detector. With the sources, replica, amplifier and
  pbias diode at 16 fins and l640 and the follower at 32 fins and l160, the bench gave 4.43, 6.39 and
  3.66 ps at tt, ss and ff and 8.69 ps on seeds 101 to 120 (``runs/pump_bench.md``, run 5). But every
  loop run that enables the pump from the idle operating point then lost 0.5 to 0.7 mV of vctrl over
  its first three to five cycles (ss, fresh-clone CI of 2026-12-22 at 21:33), against under 0.1 mV
  before, so the short transistor checks read errors still moving and the spur run at ss landed 1.19
  ps from the fallback error, and at tt the fitted model's injection settling missed 0.3 ps by 0.06
  ps. A loop bench at ss with that pump alone taken out showed no such drop, so the change was taken
  back out and kept on its branch. It needs the loop runs to start from a pump that has been switching,
  or a follower and replica loop that settle within a cycle of the enable.
- **Injection pulse 29 to 64 ps over corners.** A plain inverter chain spread 2.2 times. The first
  stage is a starved slvt inverter biased near its zero temperature coefficient point (21 to 31 ps).
- **Reference edges 12 to 33 ps.** Fixed the same way in ref_buffer.
- **inj_seen sampled too early.** At 26 ps after the gate n1 still read high for a +5 ps error. Two
  40 nm stages bring the sample to about 46 ps.
- **Replica n1 recovered too early.** The first ref_delay copied stage 1 driven by the pulse, and its
  n2 peaked at 0.44 V. The replica node is now precharged and held by a keeper.
- **Replica path 200 to 350 ps.** A 1/8-scale ring copy was far too slow. It is a 1/128 copy.
- **Replica delay moved with its load.** The delay rose 8 ps (tt) and 16 ps (ss) once it drove the
  detector. The two replica node capacitors and the header were trimmed again.
- **Reference path collapsed at a legal crossing.** The starved sources of ref_buffer and the injector's
  delay stage hung on resistor dividers that set their gate at a fixed fraction of vdd near the zero
  temperature coefficient point. At ss, -20 C, 0.665 V with passives at 1.2 that gate sat below the
  threshold, and the edges took 55 to 59 ps (one not found), the pulse 68.8 ps, beta 0.688 and the path
  mismatch m 33.2 ps (crossings, 2026-12-21). Every starved source of the reference path now mirrors a
  2.75 uA leg of cp_bias (``refbias``), so its current follows Vgs/R. With that alone the edges spread
  2.2 times from ff to ss (buffer bench, 2026-12-22), since the 1 fF wire between blocks scales with
  cap_scale and the current with 1/res_scale. A 30-fin gate load on each output, which cap_scale does
  not move, wider switches and a 6-fin input stage bring them to 16.5 to 27 ps at the corners, both
  temperature ends and the four crossings (runs/crossings.md).
- **Pulse width spread 1.85 times on the cp_bias current.** With the injector's delay stage on the
  cp_bias rail the pulse took 19.4 to 35.8 ps (injector bench, 2026-12-22), about a fixed 15 ps of logic
  plus a part in proportion to res_scale. A low-threshold inverter after the starved node (6-fin n,
  1-fin p), so that the node falls further when vdd is high, lvt logic in the pulse path and a 4-fin
  lvt switch bring it to 20.7 to 33 ps. The pull-down went from 140 to 100 fins for beta 0.32 to 0.39.
- **Replica could not follow the ring.** The 1/128 replica's stage 2 was a fixed starved copy, so m was
  -1.1 ps at tt, N = 24, but about 13 ps at N = 16 and 33 ps at the crossing above. The replica is now
  a 1/32 copy of ring stages 1 and 2 with their footers on vctrl, the header bias and the band bank on
  the band code, so it takes the ring's own stage delay. Its stage 1 copy is held on by a copy of the
  pulse gate without its delayed input, because the pulse alone left the replica node part way down at
  ff. A pull-down of 76 fins, stronger than 1/32 of the injector's since the ring's own edge has started
  at e = 0, and a stage 3 load of 11 fins set m near zero: -1.1 to 1.4 ps at N = 24 over corners and
  crossings, -1.2 ps at 3.7 GHz and 0.1 ps at 8.0 GHz at tt (injector bench, 2026-12-22).
- **Block benches lost their operating point.** With cp_bias in the injector and buffer benches the
  operating point failed at some corners with a singular matrix at the ring's open bank nodes, and
  source stepping failed at others. The benches now set all three ring nodes and the kit driver by
  .ic, take a 100 MOhm shunt on every node and go to source stepping directly.
- **A start-up pulse of the replica was counted as a reference edge.** The changes above met every
  block budget, but in the fresh-clone CI of 2026-12-22 at 10:21 the loop bench stopped at ss, and
  outside CI at ff, 105 C, 0.665 V, because the phase-model run of the fallback step pair showed no step.
  Both commits were reverted and the cause was then found in that commit's decks cut at 0.3 ns. From a
  zero start the replica's held-gate taper rises while its stage 2 output is still high, and ref_pfd
  peaks 30 ps into every deck at 0.377 V at ss and 0.401 V at ff, 105 C, 0.665 V, over the 0.33 V
  threshold (0.303 V at tt). The detector is held in reset until pump_en, so the loop never saw the
  pulse, but the measurement took it as the first reference edge. Both runs of a step pair then gave
  the same first error, and the probe's skip of one cycle skipped the pulse instead, which read beta
  0.476 at ss against 0.348. Detector errors are now taken only from reference edges after the start
  of the pump's window (or, with the pump held, after the reference source's first edge), and a
  missing edge inside the window fails the measurement. The reference path is back in the blocks.
- **Path mismatch of 9 ps at 3 sigma.** Over 20 seeds of threshold offset on every device of
  ref_buffer, ref_delay, injector, ring_vco and retimer (injector bench, N = 24, 2026-12-22) m spread
  2.88 ps a sigma at ss and 2.45 ps at tt, against +-2 ps without mismatch, and abs(mean) + 3 sigma
  reached 9.2 and 9.0 ps. With beta 0.32 and 0.34 that is a drift D of 4.4 and 4.7 ps, over the 3 ps
  budget before the detector's balance point is added. Runs with the offsets of one group at a time
  put most of it on the retimer and its copy in ref_delay (1 to 3 fins at 20 nm), and less than 0.8 ps
  on the replica's trimmed devices. No fix is in the design yet (``runs/path_mismatch.md``).
- **The retimer's clock device set the path mismatch.** With +25 mV on one device at a time (injector
  bench at ss, e = 0, 2026-12-23, FARM_NGSPICE=1) the retimer's Nn4, whose gate is n2, moved m by
  2.24 ps and its copy in ref_delay by -2.14 ps, and Npp by 1.03 ps. Every other retimer device moved
  it by 0.1 ps or less. The ring edge crosses the threshold at about 11 mV/ps, so the first gate on n2
  turns its offset into time, 1.3 ps a sigma on each side at 3 fins. A 48-fin Nn4 would have hung its
  drain on qb and its charge sharing on the output, so a retimer was drawn that senses n2 with a
  32/16-fin inverter and runs the flop from a sharp copy of it, with a 6/8-fin output stack and a 12/6-fin
  detector buffer, and ref_delay carrying the same devices on r2 in place of its stage 3 load (branch
  ``pathm``, first attempt).
- **The clock inverter's copy slowed the replica at ss.** With the copy on r2 and the 1/32 stage 2 copy,
  the nominal m was 3.54 ps at ss and -0.98 ps at ff, a span of 4.5 ps against 3.1 ps before. Putting
  back 11 fins of stage 3 load on r2 made it 8.12 and 2.09 ps, and the pull-down hardly moved it
  (3.61 and -0.71 ps at 60 fins, 3.60 and -1.10 ps at 96 fins). A lower trip point (40/8 fins) moved
  both by about half a ps. A 1/24 stage 2 copy on the 1/32 bank gave -0.40 and -3.92 ps, and a
  24-fin pull-down then 1.63 and -0.59 ps with the final flop (same decks as above).
- **A wider pulse gate widened the pulse.** The same split put 1.23 ps per 25 mV on the injector's Ng1
  (3 fins, gate on ref_inj), -1.18 ps on its copy and 0.85 ps on Npdrv1, about 1 ps a sigma for the
  pair of Ng1 alone. With Ng1 at 12 fins and Npdrv1 at 6 in the injector and in ref_delay, the pulse
  started earlier but ended later, through Npg2 into the larger gb node: 33.8 ps at tt and 27.0 ps at
  ff against 25.6 and 20.7 ps, so ss would pass 35 ps. It was taken back out. The pulse gate needs a
  faster end before it can grow.
- **Output glitch on the sharp clock.** With the flop on the buffered clock and its evaluate pair at 4
  and 6 fins, qb dipped to 0.26 V and div_pfd rose to 0.27 V at tt and 0.38 V at ff on the ring edges
  that sample d low, because x2 fell later than the output stack turned on. An 8/12-fin evaluate pair
  holds the dip to 0.33 to 0.38 V with div_pfd under 0.11 V at the corners and crossings, about what
  the retimer before the change showed at ff (qb 0.32 V, div_pfd 56 mV), in the injector bench with
  the extremes read over 3.45 to 3.8 ns (2026-12-23, ``runs/crossings.md``).
- **Path mismatch still over its budget at ss.** With the retimer change on its branch, m over the 20 seeds spread
  1.31 ps a sigma at ss and 1.16 ps at tt (2.88 and 2.45 ps before), and abs(mean) + 3 sigma came to
  5.28 and 3.83 ps (``tools/path_mismatch.sh``, 2026-12-23, FARM_NGSPICE=1). With beta 0.32 and the
  balance point, D comes to 3.65 ps at ss against 3 ps, and 2.32 ps at tt. The rest is the injector's
  pulse gate, its copy and the ref_buffer sources (``runs/path_mismatch.md``). Not fixed.
- **The clock inverter stopped the loop bench at ff and moved its fallback error at ss.** Merged with
  the second flag design and the pump of run 6, the retimer change made the first core run of the loop
  bench's band search at ff stop with a time step too small at both its step limits, and every ring
  run of the search once (2026-12-23, FARM_NGSPICE=1). The same decks with the old retimer put back
  ran to their ends. At ss the fallback loop settled at -4.83 ps against 0.19 ps without the change,
  and the probe read beta 0.403 against 0.354. The cause of either was not found in the time, so the
  change was taken out of the design and kept on the branch ``pathm``, which is not in this repository
  (``runs/path_mismatch.md``).
- **A faster pulse end let the pulse gate grow, but m hardly tightened.** With Ng1 at 12 fins and
  Npdrv1 at 6, the pulse was ended faster by Npg2 at 6 fins, Ndrv1 at 6 and a d3 stage of 4/1 fins, and
  Nx1 went from 26 to 18 fins to bring the width back, the same in ref_delay and its held gate. Without
  mismatch the pulse took 22.0, 26.5 and 32.4 ps at ff, tt and ss, beta 0.38, 0.34 and 0.32 and m
  -0.44, 0.11 and 1.93 ps (injector bench, 2026-12-23, FARM_NGSPICE=1). Over the 20 seeds at ss, at e =
  0, m spread 1.14 ps a sigma against 1.31 ps, its mean rose to 1.73 ps, and abs(mean) + 3 sigma came
  to 5.16 ps against 5.28 ps, so D plus the balance point was 3.61 ps against 3 ps. The worst seeds
  moved by less than 0.65 ps, so their offset is not in the pulse gate, and the widest pulse over the
  seeds grew to 39.9 ps. The change was taken back out (third attempt). In seed 19, the worst in both designs, the
  offsets of ref_delay alone moved m by 1.98 ps of 2.79 ps, and its 1-fin header bias pair alone by
  0.89 ps (``runs/path_mismatch.md``).
- **Output duty 47.1% at ss, 7.9 GHz.** The output pmos was weak. It is 10 and 64 fins.
- **Held edge stages lost their operating point.** With the ten ref_pfd stages of the noise rows as
  whole block copies in one deck, the operating point failed after gmin and source stepping at tt,
  although every group of up to five stages solved (2026-12-23, FARM_NGSPICE=1). In groups of three
  one group still failed, and the three rows took 58 s of wall time. The latches and dynamic nodes
  elsewhere in the blocks set this. Each stage is now a copy of its block cut to the devices that
  carry the output current and those that bias their gates, three to a deck, and the three rows
  take under 2 s.

- **Injection runs at a larger step.** At the injector bench's 0.5 ps limit a run of 5.2 ns took about
  50 s of wall time at tt on the loaded machine (FARM_NGSPICE=1), which the model bench's CPU budget
  cannot hold for ten runs. At 3 ps, with guard corners around the moved reference edge, 4 of 10 runs
  stopped with a time step too small at the first kit inverter. The ring bench's 0.2 fF shunt on every
  node let 4 ps run, but it widened the injector pulse from 25.6 to 35.5 ps and moved the sample
  instant from 48.9 to 79.5 ps after the gate (tt, 2026-12-23). The model bench's injection deck runs
  at 2 ps with KLU and no shunt capacitance, and ends each run at the 4th n1 fall after the pulse. The
  advance there reads 0.08 ps below that of the 13th fall at every lag, so beta does not move, and 2 ps
  moved it by 0.02 ps against 1 ps.

Whole loop
----------

- **No operating point for the whole core.** The latches of the divider, detector and injector and
  the open bank units leave no DC solution. The loop bench powers up from zero (uic) with the filter
  preset and a 10 GOhm shunt on every node.
- **Loop started 0.8% off frequency.** The loop bench's search measured the ring over its first
  2 ns after power-up, while the ring still slowed by about 0.8% as its floating bank nodes settled.
  The swap step with the transistor ring then started with 33 ps of drift per reference cycle and
  had not locked after 100 cycles. The search now measures ten periods after 3 ns.
- **The slowing was the static inputs, not the bank nodes.** The slowing after power-up above, and
  0.3% more until about 15 ns at ff and -20 C, was put down to the bank's floating nodes, and every
  transistor run of the loop bench waited 15 ns. Starting the floating nodes at their settled values
  changed nothing (ff, band 16, 2026-12-22). The decks start with uic, so a control input at 1 started
  at zero and charged the band switches' gates through its 10 kOhm for nanoseconds. With the core
  decks' static inputs started at their levels the ring ran 5.8392 GHz from 3 ns and 5.8360 GHz from
  15 ns, against 5.8535 and 5.8359 GHz before, and the rest follows the 0.5 mV that vctrl moves as the
  filter takes up the ring's start. The transistor runs start at 3.3 ns again.
- **The ring's start moved vctrl.** With the transistor runs starting at 3.3 ns, the spur run at ff sat
  -1.17 ps from the fallback error in the fresh-clone CI of 2026-12-22 at 02:21, after the two checks had
  placed it. The ring's start from the kicked state couples about 2 fC into vctrl through the footers'
  gates: 1.1 mV above the start value at 1 ns at ff, 0.14 mV still at 14 ns (pump off, band 16,
  0.37345 V), which at the law's slope is a start error of several ps that the pump integrates into C1
  and that the injection mode's slow mode carries through every short run. Starting the ring's foot,
  head and bias nodes at their running values did not change it. The core decks now hold vcp, vc1 and
  vctrl at the start value through ideal switches until 2.5 ns; after the release vctrl moves by at most
  0.22 mV and is within 0.02 mV by 14 ns.
- **Time step too small at 5 ps.** A 5 ps step limit stopped the whole-core decks at about 1.25 ns
  on the divider's edges (tt). The loop bench holds 3.3 ps.
- **Equal time stamps in the waveforms.** ngspice wrote times with nine digits, so steps shorter
  than 1 fs near 100 ns printed equal and the measurement refused the file. The benches set
  ``numdgt`` to 15 before writing.
- **Start-up excursion of the pump.** In the swap step with the transistor detector and pump
  (tt), the phase error went from +21 ps to -376 ps within 30 cycles while vctrl rose by 5 mV, and
  came back only after about 200 ns. The bench powers the core up from zero and enables the pump
  6.5 ns later, before the pump's replica loop (1 pF on its down-gate node) has settled, so the
  down current is short at first. The sequencer gives the bias 64 reference cycles, which the bench
  does not. The loop bench now starts the pump and cp_bias from their own operating point at the start
  vctrl. The tt legs then lock without the excursion (runs/loop_tt.md, run 2).
- **Phase model stopped with a time step too small.** The settling run's phase model of the ring,
  divider and retimer was meant to run at a 20 ps step limit, since it has no 6 GHz waveform. At 20 ps
  it stopped at power-up, and at 5 ps and 10 ps near the detector's reset or the pump enable (tt).
  Softer divider edges, an RC on the model's edge, tighter truncation error control, gear integration
  and larger shunt conductances did not help. It runs at the transistor decks' 3.3 ps (2.5 ps at ff),
  where it takes about 5 s of CPU a reference cycle against 14 to 24 s for the transistor core.
- **Stops that came and went.** A ring search run of the whole core at ff stopped with a time step too
  small after 1 fF wire loads were added to the reference driver nets, and ran to its end with either
  change alone. Every core deck that stops that way is now run once more at 0.9 of its step limit,
  with a note, and fails if it stops again.
- **Stops at ff in the first fresh-clone CI of 2026-12-23.** The loop bench's run from the presets stopped
  with a time step too small at 8.36 ns and, at 0.9 of its step limit, at 81.4 ns, and the pump bench's
  charge run of seed 11 at 1.98 ns, each time with the trouble reported at the reference driver's node.
  Both decks stopped at the same instants with the faster build, so the stops are not the build's. The
  loop deck stopped the same way with the second flag design's pfd and cp_bias put back, while the loop
  bench of that design had run at ff an hour before from a deck whose reference edge sat 8 fs later.
  A core run that stops twice is now repeated at 0.8 of its step limit, which took the deck above to its
  end, and a stopped charge run is repeated once at chgtol 1e-16, as the seed runs are.
- **Fallback step read as uncorrected.** The first transistor step run from the settled state (tt,
  +20 ps) rose from 24.5 ps to 26.0 ps and came back to 24.7 ps in ten cycles, because the fallback
  loop removes only part of a step in ten cycles and the transistor ring ran a few hundredths of a
  percent slower than the phase model's law. The step is now judged against a run from the same
  state with the opposite step (fallback) or without the step (injection), so that a common drift
  cancels. On the first-cut pump the -20 ps run moved by 28 ps in the same ten cycles, against 0.3 ps
  for the +20 ps run.
- **Up current missing for tens of cycles after the pump was enabled.** With the bypassed leg gates,
  the first up pulses of every whole-loop run put charge out of the filter instead of in (tt), and
  the loop first went 20 ps further out. The decks start with uic and set the pump and bias nodes
  from their operating point, but not the supply node, so each capacitor to vdd started as if the
  supply were off, and the up leg gates and pbias started near 1.0 V and took tens of ns to come back.
  The core decks now give vdd its initial condition as well (``benches/lib/core_deck.sh``).
- **Pump ran away under mismatch.** In the pump bench with a threshold offset on every device, 10 of
  20 seeds at tt did not settle or ran away (``runs/pump_bench.md``, first run). The replica and the
  unit sources were one unit of 2 fins at l40 (12.5 mV a sigma, about 25% of current), so the down legs
  could carry far less than the up legs; while the pump idled the difference ran into the dump node,
  whose follower could sink or source only its 2.75 uA tail, and the dump node left out by up to
  0.3 V. Fix: an 8-unit replica, sources of 4 fins at l160 (4.4 mV a unit), a follower of eight units
  with an l80 pair, and a slew aid on the replica amplifier. Open-loop balance over 20 seeds
  (``tools/pump_balance.sh`` with ``PUMP_SEEDS``) then spreads 2.0 ps a sigma at tt against 6.0 ps with
  the replica alone enlarged (``runs/pump_bench.md``, matching attempts).
- **Dump node offset became phase error.** With the replica enlarged and the sources at l80, the seeds'
  balance points still spread 6.0 ps a sigma, and followed the dump node's offset from out at
  -0.25 ps/mV (correlation -0.72 over 20 seeds). Each switch-over moves the leg's drain charge times
  that offset into out, in the same direction for up and down. The offset is the idle mismatch current
  over the follower's gm, so a larger pair alone did not move it; eight units of tail did, with the
  leg mismatch itself reduced.
- **Long sources lost headroom.** Sources of 2 fins at l160 brought the spread down but cut the up
  current at vcp 0.45 V and ss by 10% (Icp R1 93 mV against 110 +- 10%) and raised the up/down mismatch
  at 0.20 V to 3.6%. Four fins at l160 keep the first cut's W/L, and the mismatch at ss is 1.2%.
- **Preset switches leaked into vcp.** At ss and 105 C the fallback loop settled near -5 ps against an
  open-loop balance of -0.4 ps, in the loop bench and the pump bench alike. The off transmission gates of
  vctrl_preset (lvt, l20, 12 fins, facing a floating string) let 23 nA into vcp, which the loop cancels
  with 23 nA times 4 ns over Icp, 5 ps. rvt gates at l40 leak 3.4 nA there (0.7 ps); an operating-point
  deck of pump, bias and preset with vcp held at 0.35 V gave both figures.
- **Preset settled through R1.** The preset drove vcp alone, and C1 followed through R1 in about
  290 ns at tt and 420 ns at ss. With vc1 switches of rvt l40 and a 1.7 kOhm string the filter still
  took 118 ns at ss and 160 ns at ss, -20 C to come within half a count (6.06 mV) of the mid preset
  from 65 mV above it, and 96-fin rvt l40 switches with a 1.1 kOhm string took 132 ns from the low to
  the high preset at ss, -20 C. The string is now 1.1 kOhm and the vc1 switches lvt l20 of 48 fins,
  which settle within 94 ns at every corner, temperature end and crossing (``runs/preset.md``).
- **Preset span 6.8% short at ss, 105 C, res_scale 0.8.** The string's end switches were about 10% of
  the string and do not follow res_scale. They are now about 3%, and the span is within 1.8% there.
- **lvt vc1 switches leaked 29 nA.** With no code set the end switches' leakage floated the string to
  0.59 V at ss, 105 C, and the lvt vc1 switches let 29 nA into vc1. Resistors of 1 MOhm from each end
  of the string to its rail did not hold it against the 480-fin end switch. At 100 kOhm the string sits
  at 0.38 V, and the preset adds nearly nothing to the filter's leakage (2.0 nA in all at ss, 3.2 nA
  at ff and 105 C, with vcp at 0.35 V).
- **Preset settling deck stopped at the code edge.** Most runs at tt and ff stopped with a time step
  too small 7.5 ps after the code edge, before any node had moved by 15 mV, at step limits of 50 ps to
  0.5 ns, with gear integration, KLU or the sparse solver alike. Corners of a guard source around the
  edge, as in the pump bench, let every run through.
- **Fallback step run counted 23 at ff.** In the fresh-clone CI of 2026-12-21 the fallback lock failed
  at ff on its count alone. The run with the -20 ps step moved the output edge nearest each reference
  edge from 5.6 ps before it to 16.5 ps after it over ten cycles, and the bench counted output edges
  over windows that opened on the reference edges, so the cycle in which that edge crossed held 23.
  The output made no slip (its phase moved 22 ps in all). This is the fault that the design review
  found in the logic's counter, met in the bench. The windows now close half an output period from
  the output edges. Read again from the CI's own ff waveforms, the count is 24 in every cycle of both
  runs, with the same correction (40.0 to 8.1 ps).
- **Static phase error at ss, 11.05 ps.** With 4-fin l160 sources the pump bench gave 11.05 ps at ss
  (sigma 3.25 ps over 20 seeds). Open-loop balance runs at ss with the offsets on one cell at a time
  gave a sigma of 1.5 ps from the detector and 2.6 ps from the pump, and in the worst seed (13) the
  pump's offsets on everything but the switches left 5.7 ps with 10% between the up and down currents.
  The sources run near 0.7 uA a fin, where gm/ID is about 20, so the 5.7 mV between a leg and the
  replica in that seed was 10% of current. A follower of four times the area (9.2 against 10.6 mV of
  dump offset in seed 4) or of twice the tail (7.0 mV) moved the error by 0.5 ps at most. Sources,
  replica and the pbias diode at 8 fins and l320 a unit (four times the area, same W/L) brought the
  pump bench at ss to 7.75 ps (sigma 2.14 ps).
- **A pump bench seed had not settled at ff.** In the fresh-clone CI of 2026-12-21 seed 8 at ff ended
  its second run of 36 cycles with the halves of its last 32 cycles 0.50 ps apart, so the bench failed.
  The fits that place each run alternated about its steady state, and each run started about 1 ps off.
  A seed that has not settled now gets a third run of 72 cycles; seed 8 then settled at -0.51 ps.
- **Phase model at large steps, second attempt.** The settling runs carry no 6 GHz node, so they were
  to run with breakpoints around each reference and divider edge and large steps between (tt, ss and ff,
  60-cycle runs, 2026-12-21, CPU with the session's faster ngspice build). The model's phase node held
  the whole phase, thousands of volts after 200 cycles, where the solver's relative tolerances are
  loose, so it now holds the phase less 6 GHz times time. With that alone, limits of 10 to 200 ps still
  stopped with a time step too small, at the reference edges and at every divider edge. PWL guard
  corners every 20 ps from 60 ps before to 300 ps after each reference edge still stopped inside the
  guarded window; corners every 10 ps ran at tt with 444 time points a cycle against 1230, but only 1.8
  times faster, since each corner cuts the next step to a tenth. A 1 pF capacitor across a sine inside
  windows opened at breakpoints held the step near 2 ps there and ran at tt in lock (0.6 against 1.07 s
  a cycle) but stopped at ss and ff. For divider edges that move during acquisition, a sine whose
  phase advances with the distance to the model's next divider edge ran at every corner when its chirp
  was gentle, but then no faster than the 3.3 ps limit (1.03 s a cycle at tt, 1.04 s at ss), and stopped
  at ss and ff when it was steep. At 5 ps the detector errors scattered by 1.5 ps from cycle to cycle.
  The phase model stays at 3.3 ps (2.5 ps at ff), and the settling runs' CPU stays pending
  (``phase_model_step``).
- **Phase model at large steps, third attempt.** The fallback runs from the law's lock point now take
  the ring, divider and retimer as an XSPICE square oscillator at the reference rate on the law, as the
  pump bench does, whose edges are breakpoints (``ring_divided_stand_in``; tt, 40 cycles from the lock
  point, 2026-12-22, CPU with the faster ngspice build on a loaded machine). With no guard it stopped
  with a time step too small at its first edge, and with the default charge tolerance at the first
  reference edge; guard oscillators on the same law that put breakpoints 5 to 160 ps after each of its
  edges, the pump bench's guard corners around the reference edges and its charge tolerance made it
  run: 560 time points a cycle against 1290 for the phase model at 3.3 ps, 89 against 141 CPU s, the
  settled error +0.02 ps against -0.08 ps (+0.05 ps at a 1.1 ps limit) and vctrl within 1 uV. A comb of
  square oscillators at the reference rate for a 3.3 ps limit in windows took more points (740 a
  cycle), since each breakpoint starts the integration again at first order. The square oscillator
  could not serve the pull-in: its edges fall anywhere while the pump moves vctrl, the model places its
  next breakpoint from the frequency at the last time point, and every pull-in run stopped at an edge
  with a step of 1e-21 s, at limits of 10 ps to 1 ns, with or without the guards. The pull-in stays on
  the phase model with every other block as transistors, at a 4 ps limit (3.3 ps at ff). Shortening its
  reference path to the deck's driver took a further third off its CPU at tt (427 against 615 CPU s at
  4.5 ps), but it put an ideal connection in place of ref_buffer and ref_delay, which the specification
  does not allow between the IP's blocks, and moved the detector's balance point by 1.1 ps, so it was
  dropped.
- **Acquisition from the mid preset is slow.** Started from the mid preset with the band of the
  sequencer's rule (4.2% below the target at ss, 4.3% at tt), the fallback loop's error rose to about
  1.4 ns within 18 cycles at ss and then fell with a time constant of about 61 cycles (75 ps after 200
  cycles, phase model, 2026-12-21), because C1 must take about 2 pC through a pump that is on for a
  fraction of each cycle, and the loop's zero is slow. Settled to 0.3 ps it takes about 540 cycles, so
  the settling runs show the pull-in into the 30 ps enable window from the presets and then settle
  from the law's lock point. The hop time of the specification includes this pull-in, and the model
  must show it (pending, ``hop``).

Loop model, time domain
-----------------------

- **Transfers moved with the lock-in window.** The first lock-in took the fewest whole periods of
  the offset in at least 256 reference cycles and moved the offset to that window's exact frequency,
  by up to 0.2% near 76 MHz. Where the gain falls steeply this moved it by 0.9% between windows of
  256 and 512 cycles (synthetic corner of the model's tests, fallback, 2026-12-23). The window is now
  chosen between 256 and 1024 cycles so that the offset moves least, and doubling both settling
  times then moved no gain by more than 0.1%.
- **Ring transfer at fref/2 read 3e-7.** At exactly fref/2 the lock-in adds a sine run to the cosine
  run. A cosine of the ring frequency there puts its free-running phase through zero at every
  reference edge, and the ring's modulation was applied without its phase, so the sine run repeated
  the cosine run and both read nearly nothing. The modulation now takes its phase, and the ring
  transfer at 125 MHz reads 1.006 in fallback (synthetic corner, 2026-12-23).
- **Injection jitter equal to fallback's on a test corner.** The synthetic parameter file of the rows
  tests placed the injection-locked lag of the retimed edge at -46 ps, outside the injection rows of
  +-30 ps, where the table holds its end value and gives no restoring advance. Injection then did not
  hold the ring in the model, and the injection-mode ring transfer equalled the fallback one (0.086
  against 0.086 at 1 MHz). The file's ref_pfd delay now puts the lag near zero (ring transfer 0.009 at
  1 MHz), and the injection-mode transfers fail when the settled lag lies outside the rows.
- **Speed tests failed on a loaded machine.** The speed tests held a locked reference cycle under
  0.1 ms and the transfers at 20 offsets under 10 s of wall time, and the transfers ran over their
  limit while ngspice runs of other benches shared the machine. The tests now limit counts of work
  instead: the events and pieces of the phase integral in a cycle, and the reference cycles of the
  transfers. The times are printed for information.

Model bench
-----------

- **Time-step stop in the injection deck at the loop's lock point.** Run at the loop bench's own band
  and vctrl at ff (band 16, 0.3732 V, 2026-12-23), the first lag run stopped 0.2 ns in with a time
  step too small at the reference driver, as the loop's core decks do with some edge placements. A
  model deck with a step limit that stops is now run once more at 0.8 of that limit, which took this
  deck to its end.
- **No operating point in the kick deck at ff with passives 1.2.** At the mid preset of that crossing
  (0.341042 V) gmin and source stepping failed and every node read NaN, while ten held levels from
  0.3405 to 0.3414 V solved. At ss, -20 C the same deck failed at 11 of 201 held levels 7 uV apart. The
  preset and the pump share no node but the held sources and the supply, the deck solved at those
  levels with either left out, and a power-up from zero and a start with the bias off and the replica
  at the rail land on the one state, so the solver and not the circuit fails (2026-12-24,
  FARM_NGSPICE=1). A model bench deck whose operating point fails is now run once more with noopiter,
  which solved all 11, as KLU did.
- **Flag search without a start at ff with passives 1.2.** The flag's threshold there is 37 to 39 ps,
  longer than the 31 ps that up and dn overlap with coincident edges, so the delayed leading edge never
  rose in the balance run and the race margin took a later cycle's edge. The deck now reads the margin
  within each cycle, and where the ramp does not trip the search starts 3 ps beyond that cycle's
  leading-edge pulse (detector deck, 2026-12-24, FARM_NGSPICE=1).

- **The rows at ff were read above the measured tuning rows.** The tuning and pump rows stopped at
  0.45 V, but at ff the monitor's high threshold is 0.459 V and the rows run to 0.465 V with its
  tolerance and drift, so the ff worst case (3.82 MHz and 56.4 deg at band 27) was read on the
  straight extension of the band's last segment. The reader's range checks showed it. The rows now
  reach the window's top, 0.45 V at 0.665 V scaled with the supply (0.474 V at tt, 0.497 V at ff), and
  the ff rows read 3.47 MHz and 54.9 deg at the same point (model bench at ff, FARM_NGSPICE=1,
  2026-12-24).
- **One held ring noise point read 1.8e3 V/rtHz.** With the lock point 0.5 mV lower after that
  change, the kit's BSIM-CMG gave the gate-current noise of ninv_p3 at n2, phase 5 of 21, as
  1.8e3 V/rtHz, and the fallback jitter at ff read 2.4e12 ps. The .noise matrix is singular at the
  bias capacitor's inner drain at every phase, also in the runs that read well. A phase whose node
  noise is 1000 times the median of that node's phases is now run again with the held nodes 0.5 mV
  higher, and the bench fails if the repeat is still out. At ff the repeat read 0.62 ps with
  injection and 1.68 ps in fallback (model bench at ff, 2026-12-24).

Sequencer logic
---------------

Runs of the loop model with the Verilated logic from the committed parameter files, 2026-12-23.

- **Hops to N = 26 and 27 at ss ended in fallback.** The injection test watched inj_seen for 32 cycles
  from the kick. At ss the model's inj_seen sample comes 74.7 ps after the gate, about half a ring
  period near 6.5 GHz, so the sample sat on an n1 rise. The held ring's lag stepped by a few ps under
  the kick, inj_seen flipped once, and 28 of 210 hops at ss never reached injection lock. The test now
  leaves 8 cycles for a held ring to settle at its kicked lag and then watches 40, in which a free ring
  at 4 ps a cycle passes half a 4 GHz period. Every hop at ss now ends in injection lock, the worst in
  2.332 us (`runs/logic.md`).
- **A hop from N = 30 to 16 rebuilt the table.** The table counted at N = 30 reads 33 and 34 counts on
  bands 22 and 23, so its rescale to N = 16 is about 3% coarse. The check count found band 22 fast
  and stepped to 23, and the second count was then judged against the coarse table again and missed
  by 4 parts in 2112, so the hop took 11.7 us (tt). The second count is now judged against the first,
  which brackets N fref by measurement, and the hop takes 1.820 us.
- **The Verilated logic started out of reset.** Verilator starts every flop at zero, the synchronised
  resets among them, and an asynchronous reset acts on a falling edge, so holding rst_n low from the
  start reset nothing and the trim read 0. The model's wrapper releases the resets over three clocks
  and then asserts rst_n. The Icarus reset test, which starts from X, was not affected.
- **Bench cases that showed no failure to detect.** A reference 12% fast was followed by the loop at
  0.466 V, since the model's pump works up to 50 mV above the window, so no loss of lock came (the case
  now steps the reference 20%). A ring slowed to 0.6 of its rows still locked at N = 30 at ff, where
  the bands beyond the measured ones are extended by the band step (the case now slows every band so
  that band 0 at 0.50 V runs at 0.85 of 7.5 GHz). Both were the bench's cases, not the logic.
- **Cold start at ss, N = 30 ended in cal_fail by the divider's phase.** Band 3's mean table count
  there is 61.5 and band 4's 57.9, against a reach that needs 57.5 at SLOPE 80. A window count reads
  one either side of its mean by the divider's phase when it opens, so at two of twenty starting
  phases band 3 read 62, the band rule picked band 4, band 4 read 57 and failed the reach check,
  although it reaches N fref at about 0.41 V. A cold start had no second pick, so it held cal_fail.
  Each logic bench cold start had run from one phase only, which gave a pick that passed. The bench now
  also starts every cold start from twenty phases at each corner, and a pick that fails its reach
  gives way to its faster neighbour when that band passes on its own table entry, which takes band 3
  there. Every other logic bench note and the hop figures were unchanged (logic bench and
  ``ashvel_model hops``, 2026-12-24, `runs/logic.md`).

Window monitor circuit
----------------------

Monitor bench runs and plain decks of vctrl_monitor, 2026-12-23, FARM_NGSPICE=1 (Window monitor record).

- **A latch straight on vc1 kicked it by 0.28 mV.** The first cut was a StrongARM latch per threshold
  with its input pair sized from its offset (28 fins at l640 a side). As the tail fell, the pair drew
  its channel charge from vc1 (0.28 mV on C1 at 0.45 V, tt), and the latch's own offset at the high
  threshold's common mode spread that threshold to 9.4 mV at 3 sigma. Each threshold now has a
  preamplifier that runs all the time, with resistor loads and a 40-fin l640 pair, and the latch
  after it is small. The kick is now 5 uV at tt.
- **The preamplifier's pair sat in triode.** With 1.6 MOhm loads the outputs sat at 0.15 V, under the
  pair's tail, the gain fell below one and seeds fell outside a 25 mV bracket. The loads are now
  900 kOhm (about 0.25 V of drop) and the latch is an NMOS StrongARM on outputs near 0.45 V.
- **The held flag moved the next decision.** The set-reset latch sat directly on the StrongARM outputs,
  whose load then depended on the flag, and a seed's low threshold moved by 2.2 mV with the flag's
  starting state (tt, seed 11). Both outputs are now buffered by equal inverters, and the thresholds
  no longer depend on the starting state.
- **Runs stopped at the clock edge or without an operating point.** Trap stopped with a time step too
  small at the first clock edge, and gear did so at 5 and 10 ps steps at ff. The operating point of
  some levels failed at ff with .ic on the flag latches, and with a nodeset alone on some seeds, in
  Newton's first pass and then in gmin stepping. The decks now run gear at 2 ps and reltol 1e-4, skip
  the first pass (noopiter) with 1000 iterations, and guide the latches to the cleared state. A
  balanced flag latch still falling at a clock edge 50 ps into the run moved the thresholds by 0.7 mV,
  so the edge comes at 0.2 ns.
- **A comparison in the deck wrote files.** In an ngspice control block ``>`` redirects output, so
  ``let x = v(flag) > 0.35`` kept the voltage and wrote a file named 0.35, and the bisection walked to
  a bracket end. The decks use ``gt`` and ``lt``.

Window monitor and window room
------------------------------

Runs of ``ashvel_model window``, ``logic`` and ``hops`` on the parameter files with the ring's rows at
both temperature ends, 2026-12-23 (runs/window.md, runs/logic.md).

- **No low threshold served ss with the first band rule.** Taken over every lock point in service,
  with the trim counted at one temperature end and the ring at the other, the rows failed up to
  0.330 V at tt and 0.313 V at ss, above the lowest landing of a band pick (0.306 and 0.294 V), so the
  room at the low end was -24 and -19 mV against 22 mV. A higher trim product alone left ss at -5 mV,
  and a one-count margin at 10 mV. The band rule now takes a margin of two counts, the trim product is
  500, and the thresholds are held to 5 mV at 3 sigma, which leaves 9.6 mV or more at every corner
  against 6 mV.
- **A high threshold as a supply ratio could not serve ss and ff under a fixed 0.45 V top.** The
  highest landing at ss needs a ratio of at least 0.621 and the 0.45 V top at ff allows at most 0.604.
  The window top is now taken as 0.45 V at 0.665 V scaled with the supply, as the pump's headroom is,
  and the high threshold is 0.625 of the supply.
- **Monitor hops ping-ponged between two bands.** With the high threshold under the landing point of a
  pick, the re-pick moved one band faster, whose lock point was under the low threshold, which moved it
  back, seven times in 80 us at tt. A flag within 63 samples of a monitor hop now disarms the monitor.
- **A monitor hop ended in a table rebuild, 11.7 us.** At ff, N = 16, the bands near 4 GHz step by
  only 2.7%, and the drift to the high threshold called for a band three steps away, past the one-band
  step of a hop's check. The first count of a monitor hop now scales the whole table by the drift it
  shows, and the band rule picks again from the scaled table (2.16 us).
- **Monitor hops took up to 2.66 us at ss.** A pick equal to the band first counted was counted again,
  and a hop from injection lock ran the full injection test. The first count now serves as the check of
  its own band, and after a monitor hop from injection lock the injector is enabled without a second
  test (2.24 us at ss).
- **Hops at ss took 2.504 us with the margin and the higher trim.** The landings now lie higher in
  the window, so the pull-in from the mid preset is longer. The preset settling before a hop's count
  was cut from 32 to 24 cycles, still above the 83 ns that the preset takes at ss (2.412 us). Starting
  tracking from the high preset when the count put the lock point above it was tried first and cut
  the worst hop to 2.372 us, but hops to N = 26 at ss then failed their injection test at the inj_seen
  sample that sits near half a period at 6.5 GHz (pending ``inj_seen_sample_ss``), so it was dropped.
- **A 125 degree swing in 10 us ended in cal_fail.** The ring moved about 1% of its frequency a
  microsecond, faster than the flag can follow, so the monitor hop's tracking timed out. A tracking or
  confirmation miss now counts the table once more before cal_fail, and the swing ends in lock inside
  the window about 14 us after the flag at tt and ff.
- **The loop bench's fallback settling run stopped settling at tt with the monitor in the core.** The
  settled error moved from +0.47 to -1.6 ps and the fitted time constant from 6 to 36 cycles, and the
  spur run was not settled either. Starting the monitor from its own operating point did not change it.
  With the monitor's vc1 pin held by a source at the start voltage the first 40 ns matched the core
  without the monitor exactly, so the charge comes through that pin: the core decks start with uic,
  and the internal gate nodes of the input pair's OSDI devices, which .ic cannot reach, start at zero.
  Ten times the preamplifier current changed nothing, so it is not the tail charging. The core decks
  now leave the monitor out (pending ``monitor_loop_deck``), since in service it has been powered for
  the whole cold start.
- **The band override release at ff landed one band slower than the cold start.** With the two-count
  margin the hop's check count of the picked band read 62 where the table had read 61, so the hop
  stepped one band slower. Both bands serve, and the case expected the cold start's band exactly. The
  case now takes a band within one of the cold start's and checks that the lock point after the release
  lies between the monitor's thresholds (logic bench, 2026-12-24, 87 cases, no failure).
