# Pump bench

The pump bench (`benches/pump`) closes the fallback loop at N = 24, fref 250 MHz, default trim 8, with
the detector, the pump, cp_bias, the loop filter and the preset switches as transistors, and with a
threshold offset on every device of pfd, charge_pump and cp_bias. The oscillator and the divider are the
XSPICE square model, a phase integrator on the transistor ring's measured law, whose 20 ps edges reach
the detector through two kit-sized inverters, as the reference does. vctrl carries the gate load of the
ring's footers and bias replica.

At each corner the bench:

- finds the band nearest 6 GHz at 0.325 V and measures the transistor ring with its real loads at two
  more vctrl points 80 mV apart (ten periods after 3 ns, no mismatch), and fits a quadratic law;
- solves the pump and bias operating point, then the whole deck's, with the filter at the lock point of
  the law;
- measures each seed's open-loop balance point in the charge deck (`benches/pump_charge.sp`), and runs
  the seed closed-loop for 33 reference cycles from that detector error with the filter at the lock
  point; a seed that has not settled gets one more run of 48 cycles from a fit to the first (run 4).

Runs 1 to 3 used a nominal loop run of 48 cycles and, for each seed, a 30-cycle probe from the nominal
error, a fit a + b r^k to the probe's last 18 errors, and runs of 36 cycles (then 36 and 72) from the
fitted final error. The first run used one run of 36 cycles from the nominal error, and 96 for a seed
that had not settled.

A run is settled when the means of the two halves of its last 32 cycles differ by at most 0.5 ps, and its
static error is the mean detector error (divider edge minus reference edge) over the last 16 cycles.
static_phase_error_ps is |mean| + 3 sigma over the 20 seeds. A seed that stops, or has not settled,
fails the bench. The step is limited to 1 ns between edges, with chgtol 3e-16 and guard breakpoints
around every reference and falling edge, and ngspice lowers trtol to 1 because of the XSPICE device.

All runs are schematic, made with `signoff sim` on a copy of the configuration that adds the bench,
on 2026-12-20, with the detector and pump of "Detector and pump: equal-depth switch drive and bypassed
leg gates". The threshold offset and its check on one device are described in the buffer bench record.

## Run 1: the first-cut pump

| Corner | Band, lock vctrl, Kvco | Nominal error | Settled | Not settled | Stopped | CPU |
|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 11, 0.3220 V, 5.79 GHz/V | -0.39 ps | 9 | 9 | 2 | 1969 s |
| ss, 0.665 V, 105 C | 7, 0.3474 V, 6.34 GHz/V | -5.63 ps | 11 | 8 | 1 | 1903 s |
| ff, 0.735 V, -20 C | 15, 0.3384 V, 6.28 GHz/V | -0.52 ps | 8 | 10 | 2 | 2287 s |

The row static_phase_error is not met at any corner, and static_phase_error_ps is not printed, because
many seeds do not settle. The settled seeds alone already spread far past 10 ps:

| Corner | Settled seeds (seed: static error, ps) |
|---|---|
| tt | 2: 41.95, 6: 0.30, 9: 24.94, 11: 6.24, 12: -3.74, 16: -12.59, 18: -15.17, 19: -14.68, 20: 25.44 |
| ss | 3: -27.14, 6: -2.83, 9: 24.90, 10: -35.98, 11: 0.05, 12: -11.92, 14: -35.18, 16: -12.23, 18: -19.40, 19: -17.61, 20: 29.07 |
| ff | 6: -0.25, 9: 22.28, 11: 4.83, 12: -2.98, 16: -12.12, 18: -14.52, 19: -13.22, 20: 21.31 |

A seed that stops has its detector error running away by 5 to 15 ps a cycle until the divider edge is
far from the guarded window, and the seeds that have not settled average between -126 and +70 ps over
their last 16 cycles. At ff seed 2 stopped twice inside the detector reset near lock, and its repeat at
chgtol 1e-16 ran to the end.

## Cause

Short runs of seed 1 at tt (12 cycles, same deck) split the offsets by block and by group of devices:

| Offsets on | Detector error, first to last cycle |
|---|---|
| pfd alone | -0.4 to -0.2 ps |
| cp_bias alone | -0.4 to -0.8 ps |
| charge_pump alone | -0.4 to -43.1 ps, running away |
| replica pair and matching amplifier alone (Nrep_*, Nma_*) | -0.4 to -43.1 ps, running away |
| charge_pump without the replica pair and matching amplifier | -0.4 to +1.4 ps |

In seed 1 the replica down device draws +33 mV and the amplifier's input device -24 mV, and the
amplifier sets nb_adj 31 mV below nominal. Every down leg then carries far less than its up leg, the
dump follower (2.75 uA tail) can no longer hold the dump node, which starts at 0.63 V in place of
0.32 V, and the down sources sit at 0.43 V in place of 0.30 V. vctrl then rises while the dn pulses
widen. The replica and unit devices are 2 fins at 40 nm, 12.5 mV sigma, which at a gm/ID near 20 is
about 25% of current a sigma.

## CPU

The runs that stop or run to 96 cycles take most of the time, and each corner took 31 to 38 CPU minutes.
A seed that settles in 36 cycles takes about 50 s, so with every seed settled a corner would take about
18 CPU minutes, against the 4 minutes planned for it.

## Matching attempts (2026-12-21)

The first run above showed that the replica pair and the matching amplifier drive the runaway. Before
a closed-loop pump bench at every corner, each candidate was judged by the open-loop balance point of
each mismatch seed at tt and vcp 0.32 V (`PUMP_CELLS=FOLDER PUMP_SEEDS="1 ... 20" tools/pump_balance.sh
RUN tt`): the divider offset at which the detector and pump put zero net charge into a held vcp, with
the same threshold offsets (25 mV/sqrt(fins) at 20 nm) on every device of pfd, charge_pump and cp_bias
as the pump bench, found by two-point runs of five cycles. The up/down mismatch and the balance at the
window's ends came from the balance sweep at ss (`PUMP_VCP="0.20 0.45"`), the worst corner for headroom.
Runs that were stopped early list the seeds they reached.

| Attempt | Change | Seeds | Mean | Sigma | abs(mean) + 3 sigma | ss: up/down mismatch, balance at 0.20 / 0.45 V |
|---|---|---|---|---|---|---|
| 1 | replica of 8 units (was 1); sources 2 fins at l80 (were l40); dump follower tail 4 units (was 1); slew aid on the replica amplifier | 20 | -0.14 ps | 5.96 ps | 18.0 ps | not run |
| 2 | as 1, sources 2 fins at l160; follower pair and loads 16 fins at l80 | 7 | -1.57 ps | 2.76 ps | 9.8 ps | not run |
| 2b | as 1, follower as 2 (sources at l80) | 5 | -5.06 ps | 4.45 ps | 18.4 ps | not run |
| 3 | as 2, follower tail 8 units | 13 | -0.63 ps | 1.99 ps | 6.6 ps | 3.61%, -2.13 / +0.97 ps |
| 4 | as 3, sources 2 fins at l120 | 13 | -0.07 ps | 3.56 ps | 10.7 ps | 2.60%, -1.47 / +0.93 ps |
| 5 | as 3, sources 4 fins at l160 | 11 | -0.96 ps | 1.98 ps | 6.9 ps | 1.20%, -1.14 / +0.84 ps |

- In attempt 1 each seed's balance followed the offset of the dump node from out, -0.25 ps/mV with a
  correlation of -0.72 over the 20 seeds, and the offset reached 35 mV. Every switch-over of a leg
  moves its drain node's charge times that offset into out, for up and down alike. Attempt 2b, with a
  larger follower pair but the same sources, left seeds 1, 4 and 5 at 16 to 24 mV: the offset is the
  idle mismatch current over the follower's gm, not the pair's own mismatch. Attempts 2 and 3 cut the
  leg mismatch and raised the gm, and the offsets fell to 10 mV or less.
- Attempt 3's 2-fin sources at l160 run at four times the current density of the first cut, and at ss
  the up current at vcp 0.45 V fell to 15.5 uA (Icp R1 93 mV, `tools/powerup.sh` at ss and 0.45 V)
  while the up/down mismatch at 0.20 V rose to 3.6% against 2%. Attempt 5 keeps the first cut's W/L
  with 4 fins at l160, and was kept.
- The seeds' charge slope, which is Icp, ran from 4.4 to 44.9 uA in attempt 5: the mirrors of cp_bias
  (4-fin slvt and 2-fin lvt at l40) spread Icp by about a third a sigma. Their devices now run at l160
  with the same W/L, which left the nominal Icp at 21.65 uA at tt (21.81 uA before).
- The pump bench then closes the loop over every seed at every corner with the kept circuit.

## Run 2: the kept pump, every corner

Runs of 2026-12-21, the bench under `tools/corner_env.sh` at each corner (as signoff gives a command
bench), on the pump of attempt 5 with the cp_bias mirrors at l160 and the rvt l40 preset switches.
Every seed settled in the run of 36 cycles after its probe.

| Corner | Band, lock vctrl, Kvco | Nominal error | Mean | Sigma | static_phase_error_ps | Worst seed | CPU |
|---|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 11, 0.3227 V, 5.81 GHz/V | -0.52 ps | -0.54 ps | 2.82 ps | 9.01 ps, met | 13 at +6.10 ps | 2764 s |
| ss, 0.665 V, 105 C | 7, 0.3481 V, 6.35 GHz/V | -1.39 ps | -1.30 ps | 3.25 ps | 11.05 ps, missed | 13 at +6.89 ps | 2411 s |
| ff, 0.735 V, -20 C | 15, 0.3389 V, 6.30 GHz/V | -0.48 ps | -0.65 ps | 2.44 ps | 7.98 ps, met | 13 at +4.87 ps | 2906 s |

The CPU figures were taken with 12 to 16 ngspice processes sharing 8 cores, which inflates them.

- The seeds keep their order across the corners (seed 13 highest, seed 4 lowest), and the spread
  grows with the detector's reset pulse (32.9, 43.7 and 26.5 ps at tt, ss and ff), though less than in
  proportion: the remaining error is the legs' current mismatch over the reset pulse and the dump
  node's offset.
- At ss the nominal loop now settles at -1.39 ps against -5.63 ps in run 1. The 4 ps that moved is the
  preset switches' leakage (doc/failures.rst).
- The row is missed at ss by 1.05 ps. Two attempts are recorded (run 1, and the matching changes of
  run 2 with the preset leakage fix). What is left: a reset pulse that holds near 30 ps at ss (its
  delay spreads from 26.5 to 43.7 ps over the corners), or sources of larger area at the same W/L.

## Run 3: sources at four times the area (third attempt at ss)

Before run 3 the offsets were split by cell with the open-loop balance at ss and vcp 0.35 V
(`PUMP_SEEDS=... PUMP_MISMATCH_CELLS=CELL tools/pump_balance.sh RUN ss`, 2026-12-21, seeds 1 to 20 for
the detector and 1 to 14 for the pump):

| Offsets on | Mean | Sigma | Range |
|---|---|---|---|
| pfd alone (20 seeds) | -0.57 ps | 1.49 ps | -3.72 to +1.65 ps |
| charge_pump alone (14 seeds) | -0.49 ps | 2.6 ps | -3.74 to +5.68 ps |
| cp_bias alone (6 seeds) | -0.44 ps | 0.13 ps | -0.65 to -0.27 ps |

With the charge_pump offsets of seed 13 on its four default-trim switches alone the balance stayed at
the nominal -0.54 ps, and on every other device it went to +5.70 ps, with the up and down legs 10%
apart (17.96 against 19.86 uA). Two follower changes were tried first on the pump's offsets alone,
and moved the worst seeds by 0.5 ps at most (doc/failures.rst). The sources, replica, amplifier tail and
loads, and the pbias diode of cp_bias then went from 4 fins at l160 a unit to 8 fins at l320: the
open-loop sweep at ss gave 18.03 uA, 0.91% up/down mismatch, and a balance of -1.46 / +0.91 ps at 0.20
/ 0.45 V.

The bench at ss under `tools/corner_env.sh`, 2026-12-21, beside the loop bench at ss and the power-up
script:

| Corner | Band, lock vctrl, Kvco | Nominal error | Mean | Sigma | static_phase_error_ps | Worst seed | CPU |
|---|---|---|---|---|---|---|---|
| ss, 0.665 V, 105 C | 7, 0.3481 V, 6.35 GHz/V | -1.40 ps | -1.34 ps | 2.14 ps | 7.75 ps, met | 4 at -5.36 ps | 2915 s |

Every seed settled in the run of 36 cycles after its probe. Seed 13 went from +6.89 to +3.71 ps and
seed 4 from -6.88 to -5.36 ps; seed 4 is the detector's worst seed as well.

The fresh-clone CI of 2026-12-21 on this pump (`runs/ci.md`) gave:

| Corner | Band, lock vctrl, Kvco | Nominal error | Mean | Sigma | static_phase_error_ps | CPU |
|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 11, 0.3227 V, 5.81 GHz/V | -0.53 ps | -0.60 ps | 1.71 ps | 5.73 ps, met | 2838 s |
| ss, 0.665 V, 105 C | 7, 0.3481 V, 6.35 GHz/V | -1.40 ps | -1.35 ps | 2.14 ps | 7.76 ps, met | 2687 s |
| ff, 0.735 V, -20 C | 15, 0.3389 V, 6.30 GHz/V | -0.49 ps | | | none: the bench failed | 3616 s |

At ff seed 8 had not settled after its probe and two runs of 36 cycles: the halves of its last 32
cycles were -1.13 and -0.63 ps, 0.50 ps apart against at most 0.5. Its fitted starts alternated
(+1.89, then -1.22 ps), so each run began about 1 ps off its steady state and the slow mode had not
died out in 36 cycles. The bench now gives such a seed a third run of 72 cycles from a fit to the
second. Run again at ff under `tools/corner_env.sh` (2026-12-21, beside the CI):

| Corner | Nominal error | Mean | Sigma | static_phase_error_ps | Worst seed | CPU |
|---|---|---|---|---|---|---|
| ff, 0.735 V, -20 C | -0.49 ps | -0.65 ps | 1.40 ps | 4.84 ps, met | 13 at +2.37 ps | 3490 s |

Seed 8 settled in its third run, which started at +2.13 ps, at -0.51 ps (halves -0.87 and -0.51 ps).
No other seed needed it.

## Run 4: balance-point starts (2026-12-21)

The bench took 1280, 1195 and 1691 CPU s at tt, ss and ff with the stock ngspice on an idle machine
(runs not recorded in this folder), and 290.8 CPU s at tt with the FARM build in the run named below,
against 8 CPU minutes a corner, because every seed ran a probe and at least one run of 36 cycles after
it. Each seed now starts where it settles, so that one closed-loop run of the length the settling rule
needs is enough.

- The charge deck (`benches/pump_charge.sp`, a template filled by sed) holds vcp, vc1 and vctrl as one
  node at the lock point of the law, and places two copies of the seed's detector, pump, cp_bias and
  preset switches, with the ring's gate load, at divider offsets of -6 and +6 ps for one reference
  cycle. The source that holds each copy takes its net charge, leakage included.
  `ashvel_measure balance` gives the offset of zero charge by linear interpolation. A seed whose
  balance lies outside the pair is measured once more at 3 ps either side of the estimate, which the
  same command gives.
- The closed-loop run starts with the detector error at that balance point and the filter at the lock
  point, and runs 33 reference cycles, the fewest that the settling rule can judge. A seed that has not
  settled runs once more for 48 cycles from a fit a + b r^k to its first run (`ashvel_measure tail`),
  and one that stops or has still not settled fails the bench. The rule and the figure are unchanged.
- The nominal loop run and the probes are gone.
- The closed-loop deck's step guard has corners at -60, -30, +40, +80 and +120 ps around each
  reference edge and 40 ps either side of each falling edge, in place of 17 corners. On seed 1 at tt
  (36 cycles from -1.27 ps, FARM build) it took 22909 Newton iterations against 25366 and moved the
  static error from -1.113 to -1.118 ps. Six other layouts came within 5% of its iterations and moved
  the static error by up to 0.09 ps. The deck saves only the detector inputs and vctrl.
- The band search starts at each corner's band of the earlier runs (11, 7 and 15).
- The tail fit and the statistics over the seeds moved from awk into the measurement tool
  (`ashvel_measure tail` and `seeds`).

The charge deck runs at trtol 1 and chgtol 3e-16, as the closed-loop deck does. The charge of the first
cycle is the steady one, because the deck starts from the seed's own operating point: over the 20 seeds
at tt the balance from the first cycle and from the second differed by at most 0.016 ps (FARM build).

Every run below is `FARM_NGSPICE=0 signoff sim signoff/ashvel.toml pump --corner CORNER` from the
branch's worktree, 2026-12-21, stock ngspice, three ngspice processes at a time, on 8 cores shared with
two other workers. The final runs are on commit "Measurement: the balance command gives the offsets
for a measurement around the balance; the pump bench takes them from it", started at 20:06.

| Corner | Band, lock vctrl | Mean | Sigma | static_phase_error_ps | Worst seed | Second runs | CPU | Wall |
|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 11, 0.3227 V | -0.63 ps | 1.74 ps | 5.86 ps, met | 13 at +3.34 ps | none | 522 s | 197 s |
| ss, 0.665 V, 105 C | 7, 0.3481 V | -1.32 ps | 2.15 ps | 7.78 ps, met | 13 at +3.81 ps | none | 434 s | 162 s |
| ff, 0.735 V, -20 C | 15, 0.3389 V | -0.72 ps | 1.41 ps | 4.94 ps, met | 13 at +2.34 ps | none | 615 s | 234 s |

The same bench ran four times before on two earlier commits, which differ from it in a comment and
in the path of a seed whose balance lies outside -6 to 6 ps, which no seed took. Every run
gave the same figure and the same error for every seed.

| Corner | Commit | Started | CPU | Wall |
|---|---|---|---|---|
| tt | "Pump bench: band search starts at each corner's recorded band; charge offsets named once" | 19:42 | 526 s | 198 s |
| ss | as above | 19:46 | 627 s | 234 s |
| ff | as above | 19:50 | 778 s | 304 s |
| tt | "Pump bench: balance comment gives the spread seen at every corner" | 19:58 | 806 s | 300 s |

Every seed settled in its first closed-loop run at every corner, with the halves of its last 32 cycles
at most 0.26, 0.35 and 0.38 ps apart at tt, ss and ff. The ring runs took 31, 23 and 42 s of the CPU
in the final runs.

Per-seed static error at tt beside the bench before this change, whose values come from one run of it
at tt, `FARM_NGSPICE=1 signoff sim signoff/ashvel.toml pump --corner tt` at 19:22 on commit "CI record:
third fresh-clone run started, verdict not read" (2026-12-21, static_phase_error_ps 5.73, 290.8 CPU s).
The run 4 values are those of every stock run at tt, and the balance point is the charge deck's.

| Seed | Balance point | Static error, run 4 | Static error, before | Difference |
|---|---|---|---|---|
| 1 | -0.85 ps | -1.16 ps | -1.11 ps | -0.05 ps |
| 2 | -1.11 ps | -1.43 ps | -1.41 ps | -0.02 ps |
| 3 | -1.31 ps | -1.63 ps | -1.58 ps | -0.05 ps |
| 4 | -3.65 ps | -3.97 ps | -3.81 ps | -0.16 ps |
| 5 | -2.43 ps | -2.68 ps | -2.64 ps | -0.04 ps |
| 6 | -0.62 ps | -0.97 ps | -0.96 ps | -0.01 ps |
| 7 | -0.30 ps | -0.56 ps | -0.62 ps | +0.06 ps |
| 8 | -0.10 ps | -0.63 ps | -0.59 ps | -0.04 ps |
| 9 | 1.30 ps | 0.85 ps | 0.89 ps | -0.04 ps |
| 10 | -0.45 ps | -0.65 ps | -0.57 ps | -0.08 ps |
| 11 | 1.88 ps | 1.50 ps | 1.48 ps | +0.02 ps |
| 12 | -0.31 ps | -0.72 ps | -0.69 ps | -0.03 ps |
| 13 | 3.65 ps | 3.34 ps | 3.32 ps | +0.02 ps |
| 14 | 0.04 ps | -0.31 ps | -0.29 ps | -0.02 ps |
| 15 | -2.74 ps | -3.08 ps | -2.96 ps | -0.12 ps |
| 16 | -0.93 ps | -1.24 ps | -1.21 ps | -0.03 ps |
| 17 | 2.05 ps | 1.61 ps | 1.59 ps | +0.02 ps |
| 18 | -0.20 ps | -0.58 ps | -0.63 ps | +0.05 ps |
| 19 | -1.65 ps | -1.89 ps | -1.83 ps | -0.06 ps |
| 20 | 1.95 ps | 1.56 ps | 1.57 ps | -0.01 ps |

The seeds keep their order, and the static errors moved by -0.16 to +0.06 ps. Both benches end a run
once its halves agree within 0.5 ps, so each static error keeps part of the slow mode left from where
the run started. The earlier bench started from a fit to a probe, and this one from the open-loop
balance, which lies 0.20 to 0.53 ps above the closed-loop error at tt, 0.02 to 0.49 ps below it at ss
and 0.38 to 0.96 ps above it at ff. The charge deck holds the filter nodes still, while in the loop
vcp carries the pump's pulses through R1. In a check run at tt (FARM build) seeds 1 and 2 were started
4 ps above their balance, did not settle in 33 cycles, and settled in their 48-cycle second runs at
-0.88 and -1.24 ps, against -1.16 and -1.43 ps from the balance. The figure therefore carries about
0.3 ps of uncertainty a seed from the settling rule itself.

### CPU against the budget

The row is met at every corner, but the bench does not reach the 400 s aimed for at any corner. In
the final runs it meets the budget of 480 s a corner at ss alone, and takes 41%, 36% and 36% of the CPU
it took before at tt, ss and ff. Over the five runs one corner took 434 to 806 CPU s.

- The 20 closed-loop runs are the floor. A run of 33 cycles is the shortest the settling rule can judge,
  and a cycle of the closed-loop deck costs about 620 Newton iterations at tt and 770 at ff (seed 1,
  20565 and 25411 iterations in 33 cycles, FARM build), each evaluating all 217 transistors, since
  ngspice evaluates every OSDI instance at every iteration. Seed 1's run at tt took 36.4 CPU s and its
  charge deck 3.5 CPU s with the stock build, run alone after the bench on the shared machine.
- The CPU seconds of one deck moved by up to 45% from run to run with the load of the other workers,
  and the whole bench at tt from 522 to 806 s over its three runs, so the figures above hold to about
  that. The stock build took 4.3 times the FARM build's CPU on one deck. A FARM run of the bench at tt
  under `tools/corner_env.sh`, on commit "Pump bench: each seed starts closed-loop at its open-loop
  balance point ...", took 148.5 CPU s and gave 5.863 ps, half of the 290.8 s of the bench before.
- Settings that would cut the steps change the figure: trtol 7 (`set xtrtol=7`) moved seed 1 by
  0.37 ps and then stopped with a time step too small, and chgtol 1e-15 took 20% fewer time points
  and moved it by 0.28 ps. Newton tolerances (abstol 1e-11, vntol 1e-5) and a longer print step saved
  less than 2%. A pulse source in place of the XSPICE oscillator gave as many rejected steps, so the
  rejections (about 34 a cycle) come from the truncation error, not the oscillator's breakpoints.
- What is left is the deck itself, with 150 to 170 time points a cycle at 1 to 2 ps steps around the
  reference edge and the falling edge, which chgtol 3e-16 and trtol 1 ask for. Meeting 400 s needs
  about a third fewer iterations a cycle at the same figure, or fewer transistors evaluated a cycle.
  The preset switches carry no offsets and hold static gates, and are 36 of the 217 transistors. A
  current source set to their leakage at the lock point would take about a sixth off every iteration,
  but the bench would then no longer hold them as transistors, and this was not done.

## Run 5: sources and dump follower against mismatch (2026-12-22, not in the design)

This run's pump is on the branch `static` and was taken back out of the design before it landed: with
its larger sources and follower, every loop run that enables the pump from the idle operating point
lost about 0.5 to 0.7 mV of vctrl over its first cycles, which threw off the loop bench's injection
placement (doc/failures.rst, runs/ci.md fifth run). The bench's seed and device variables below are on
that branch only.

The row was met on the bench's own seeds (run 4, and the CI of 2026-12-22: 5.86, 7.78 and 4.94 ps at
tt, ss and ff), but seeds 101 to 120 at ss gave 10.13 ps (mean -1.55 ps, sigma 2.86 ps, worst seed at
-8.08 ps). We aimed for at most 7.5 ps on the bench's seeds at every corner.

`PUMP_BENCH_SEEDS` gives the bench another seed set, and `PUMP_BENCH_DEVICES` (an extended regular
expression on device names) keeps the offsets on those devices alone. Both default to what signoff
runs, and neither may be set for a signoff run. The runs below were made while they were still named
`PUMP_SEEDS` and `PUMP_MISMATCH_DEVICES`, with the same code. `tools/pump_balance.sh` takes the same
device filter as `PUMP_MISMATCH_DEVICES`.

### Contributors at ss

Closed-loop bench at ss on the pump of run 4, 20 seeds (1 to 20), offsets on one group of devices at a
time, `FARM_NGSPICE=1 PUMP_BENCH_DEVICES=... signoff sim signoff/ashvel.toml pump --corner ss`,
2026-12-22 from 20:00, on a machine shared with other runs (8 or more ngspice processes on 8 cores).

| Offsets on | Mean | Sigma | abs(mean) + 3 sigma | CPU |
|---|---|---|---|---|
| pfd, arm and evaluate stages of both sides (`N[rd]pa1`, `N[rd]pa`, `N[rd]na`, keepers, `N[rd]pb`, `N[rd]nb1`, `N[rd]nb2`) | -0.96 ps | 0.87 ps | 3.56 ps | 358 s |
| pfd, output stages of both sides (`Nrup` to `Nruo`, `Ndn` to `Ndno`) | -1.38 ps | 1.00 ps | 4.37 ps | 360 s |
| charge_pump, default leg and replica sources (`Nup3`, `Ndn3`, `Nrep_up`, `Nrep_dn`) | -1.08 ps | 1.74 ps | 6.30 ps | 376 s |
| charge_pump, dump follower (`Nfo_*`) | -1.10 ps | 0.95 ps | 3.96 ps | 477 s |
| charge_pump, matching amplifier (`Nma_*`) | -1.08 ps | 0.22 ps | 1.73 ps | 478 s |
| every device (run 4) | -1.32 ps | 2.15 ps | 7.78 ps | |

- The default leg and replica sources are the largest part. Each of the four carries 0.78 mV of
  threshold spread at 64 fins and l320, near 1.6% of current at gm/ID 20, and the reset pulse (43.7 ps
  at ss) turns the up to down difference into static error.
- The dump follower's own offsets come next. Its offset from out times the charge of a leg's drain node
  enters out at every switch-over.
- The pfd's two groups add about 1.3 ps between them. cp_bias alone gave 0.13 ps in run 3.
- The four groups above sum in quadrature to 2.40 ps against 2.15 ps with every device at once, which
  is within what 20 seeds can tell.
- The pump switches and the pfd reset path were run alone after the change below, on the new pump,
  the same way from 21:16: the default leg's and the replica's switches (`Nsu3`, `Nud3`, `Nsd3`,
  `Ndd3`, `Nrep_su`, `Nrep_sd`) gave -0.99 ps, 0.50 ps of sigma and 2.48 ps (428 CPU s), and the reset
  path (`Nrs_*`, `Nd1_*` to `Nd8_*`) -1.04 ps, 0.01 ps and 1.07 ps (391 CPU s). The reset is common to
  both sides, so its offsets only move the pulse width.

### Change

- charge_pump: every up and down source unit, the replica pair, the amplifier's tail and its mirror
  loads from 8 fins at l320 to 16 fins at l640 (four times the area at the same W/L). cp_bias: the pbias
  diode `Npb` to match.
- charge_pump: the dump follower's pair and mirror loads from 16 fins at l80 to 32 fins at l160. The
  tail is unchanged.
- No device was added, no mirror ratio changed, and the detector is unchanged.

### Bench runs

`FARM_NGSPICE=1 signoff sim signoff/ashvel.toml pump --corner CORNER`, 2026-12-22 from 20:27, on the
commit "Pump sources, replica and amplifier tail and loads at 16 fins and l640 ...", three ngspice
processes at a time beside eight or more of other runs. Every seed settled in its first run of 33
cycles at every corner.

| Corner | Seeds | Band, lock vctrl | Mean | Sigma | static_phase_error_ps | Worst seed | CPU | Wall |
|---|---|---|---|---|---|---|---|---|
| ss, 0.665 V, 105 C | 1 to 20 | 7, 0.3476 V | -1.15 ps | 1.75 ps | 6.39 ps, met | 13 at +2.63 ps | 519 s | 400 s |
| tt, 0.70 V, 25 C | 1 to 20 | 11, 0.3223 V | -0.73 ps | 1.23 ps | 4.43 ps, met | 13 at +1.95 ps | 532 s | 340 s |
| ff, 0.735 V, -20 C | 1 to 20 | 15, 0.3386 V | -0.82 ps | 0.95 ps | 3.66 ps, met | 13 at +1.18 ps | 799 s | 512 s |
| ss, 0.665 V, 105 C | 101 to 120 (`PUMP_BENCH_SEEDS`) | 7, 0.3476 V | -1.32 ps | 2.46 ps | 8.69 ps, over 7.5 | 107 at -6.96 ps | 499 s | 367 s |

Static error of each seed at ss (ps):

| Seeds | Static error |
|---|---|
| 1 to 10 | -0.94, -2.98, -2.01, -4.13, -2.06, -3.22, -1.43, -1.48, -0.17, -0.38 |
| 11 to 20 | 2.16, -1.68, 2.63, -0.31, -3.77, -1.21, 0.37, -1.38, -1.48, 0.39 |
| 101 to 110 | -0.07, -3.46, -0.78, -3.29, -4.38, -2.37, -6.96, -3.09, 1.34, -1.67 |
| 111 to 120 | 0.29, -0.62, 3.26, -1.79, -2.62, 0.96, -1.45, 3.16, -1.01, -1.83 |

- The aim of 7.5 ps is met on the bench's seeds at tt, ss and ff, with 1.1 ps to spare at ss.
- On seeds 101 to 120 at ss the figure fell from 10.13 to 8.69 ps, within the 10 ps row but over the
  7.5 ps aim. Seed 107 sits at -6.96 ps (it was -8.08 ps), and the other 19 seeds give -1.02 ps and
  2.12 ps of sigma (7.39 ps). Its share by group was not split, for time. The pfd, at about 1.3 ps of sigma,
  is now the larger part, and its devices are 1 to 4 fins at l20.
- The CPU figures were taken on a loaded machine with the FARM build and cannot be compared with the
  budget. The closed-loop decks keep their size and the seed runs their time points (5642 data rows in
  33 cycles for seed 1 at ff, about 171 a cycle, as in run 4). The bench was not timed with the stock
  ngspice on an idle machine, and 40 seeds were not tried.

The two changed groups were run alone again on the new pump (ss, seeds 1 to 20, FARM build, from
21:22, with `PUMP_BENCH_DEVICES`):

| Offsets on | Sigma before | Sigma after | abs(mean) + 3 sigma after | CPU | Wall |
|---|---|---|---|---|---|
| default leg and replica sources | 1.74 ps | 1.04 ps | 4.12 ps | 408 s | 153 s |
| dump follower | 0.95 ps | 0.78 ps | 3.38 ps | 369 s | 139 s |

Four times the area halves the threshold spread, but the sources' share fell by 0.60 and the
follower's by 0.82. A likely reason, not checked, is that the follower's offset now works on source
drain nodes of twice the fins. The detector (about 1.3 ps) is now the largest part at ss, and sizing
its arm, evaluate and output stages is the next step for the second seed set. It was not tried here.

### Block budgets after the change

`FARM_NGSPICE=1 PUMP_VCP="0.20 0.45" tools/pump_balance.sh build/balance tt ss ff`, 2026-12-22 at
20:57 on the same commit. Only the ends of the vcp window were run, where the balance was furthest out
in every earlier sweep, and the DC sweep covers 0.20 to 0.45 V in 10 mV steps.

| Corner | Balance at 0.20 / 0.45 V | Icp at trim 8, 0.325 V | Worst up/down mismatch (at) | Leakage, disabled, 105 C | Reset pulse |
|---|---|---|---|---|---|
| tt | -0.43 / +0.57 ps | 21.78 uA | 0.12% (0.20 V) | 0.009 nA | 32.9 ps |
| ss | -1.85 / +1.42 ps | 18.05 uA | 0.72% (0.20 V) | 0.023 nA | 43.7 ps |
| ff | 0.00 / +0.37 ps | 27.68 uA | 0.05% (0.20 V) | 0.023 nA | 26.5 ps |

- The balance stays under 2 ps at both ends at every corner, but at ss it moved out from -1.46 /
  +0.91 ps (run 3) to -1.85 / +1.42 ps, so 0.15 ps is left at 0.20 V. The cause was not split. The
  source drain nodes now carry twice the fins, and their charge at each switch-over with them.
- Icp, the up/down mismatch and the leakage are within their budgets, and the reset pulse is the
  detector's own and did not move.
- Power-up at vcp 0.45 V (`runs/powerup.md`) settles within 158.8 ns (39.7 cycles) at ss, -20 C, and
  Icp R1 is 101.9 to 107.9 mV over the four conditions run, within 110 mV +-10%.

## Run 6: second attempt, with the bias settled at the enable (2026-12-23)

The pump of run 5 was taken back out because loop runs lost 0.5 to 0.7 mV of vctrl after the pump's
enable. A plain deck reproduces that loss and shows that it comes from how the loop bench starts its
transistor runs. The second attempt keeps run 5's source area, settles the bias faster and makes the
dump follower stronger. `PUMP_BENCH_SEEDS` and `PUMP_BENCH_DEVICES` are back on the bench, as in run 5,
and a run with either set prints `static_phase_error_record_ps` in place of the row's figure.

### Enable deck

`benches/pump_enable.sp` holds the detector, the pump, cp_bias, the loop filter and the ring's gate load
on vctrl. Reference and divider are 250 MHz clocks with equal phase, each from a 20 ps source edge
through two kit-sized inverters, and pump_en rises at 4.5 ns through 10 kOhm. The run starts as the loop
bench starts its transistor runs: with uic, the static inputs at their levels, the filter nodes held at
0.33 V until 2.5 ns, and the pump and bias nodes at the idle operating point of
`benches/pump_enable_op.sp`, taken through the loop bench's node filter. Every other node, the
detector's and every device's internal nodes among them, starts at zero. The figure is vctrl averaged
over the last nanosecond before each reference edge, less its average over 3.5 to 4.5 ns.
`tools/pump_enable.sh FOLDER` (`make pump-enable`) runs it at tt, ss and ff, `PUMP_CELLS` points it at
other cells, and `PUMP_ENABLE_START=op` starts it from the whole deck's operating point instead.

Change of vctrl after each of the first five reference cycles after the enable, in mV, and the dump
node's offset from out at the enable. Runs of 2026-12-23 with `FARM_NGSPICE=1`, the deck of commit
"Pump enable deck prints the largest change over the first five cycles ...", on copies of the cells
named.

| Pump | Corner | Cycles 1 to 5 | Dump node at the enable |
|---|---|---|---|
| run 4 (main) | tt | -0.013, -0.008, -0.003, -0.001, +0.001 | -27.6 mV |
| run 4 (main) | ss | -0.075, -0.077, -0.053, -0.032, -0.018 | -44.2 mV |
| run 4 (main) | ff | +0.010, +0.002, -0.002, -0.003, -0.004 | -10.7 mV |
| run 5 | tt | -0.511, -0.550, -0.404, -0.277, -0.191 | -185.6 mV |
| run 5 | ss | -0.440, -0.654, -0.661, -0.553, -0.424 | -155.3 mV |
| run 5 | ff | -0.497, -0.337, -0.194, -0.119, -0.079 | -208.1 mV |
| second attempt | tt | +0.018, +0.012, +0.009, +0.007, +0.005 | -15.0 mV |
| second attempt | ss | -0.040, -0.020, -0.006, -0.000, +0.003 | -30.1 mV |
| second attempt | ff | +0.034, +0.016, +0.006, +0.001, -0.001 | -5.5 mV |

Run 5's pump is main's cells with the device sizes of commit "Pump sources, replica and amplifier tail
and loads at 16 fins and l640 ...", which is what the failed CI of 2026-12-22 at 21:33 merged. The
branch's own cell file still carries the kick circuit of before that merge and was not run.

- The deck reproduces the loss: 0.55, 0.66 and 0.50 mV at the worst cycle at tt, ss and ff with run 5's
  pump, against at most 0.077 mV with run 4's. The second attempt moves vctrl by at most 0.040 mV (ss,
  first cycle), with the deck of its own commit (`tools/pump_enable.sh build/pump_enable_final`).
- Started from the whole deck's operating point (`PUMP_ENABLE_START=op`), run 5's pump moved vctrl by
  at most 0.005, 0.010 and 0.002 mV at tt, ss and ff, so the loss is not the enable itself.
- The uic start leaves every device's internal nodes at zero, because the loop bench's node filter
  keeps only named nodes. At t = 0 they kick every pmos gate towards vdd: in run 5's pump at ss pbias
  went from 0.344 to 0.681 V within the first 10 fs. pbias then recovers on one unit of diode current
  into four times the gate area of run 4, and at the enable it still sat 49 mV above its final value
  (20 mV with run 4's pump). The up sources ran short, the 22 uA follower could not hold the dump
  node, which sat 155 mV below out, and every switch-over moved the source drain nodes' charge times
  that offset into out.
- Without the filter held to 2.5 ns, the charge that the uic start puts on vcp spreads into C1 after
  the enable and reads as a loss of its own: 0.16 mV at ff for run 4's pump and 0.46 mV for the
  second of the steps below (deck before the hold, same date). The loop bench holds the
  filter, so the deck does too.

### Change

- charge_pump: every up and down source unit, the replica pair, the amplifier's tail and its mirror
  loads at 16 fins and l640, and the dump follower's pair at 32 fins and l160, as in run 5.
- charge_pump: the follower tail from 16 to 32 fins (44 uA) and its mirror loads at 64 fins and l160,
  so the loads keep the current density, and the headroom, of 32 fins at 22 uA.
- charge_pump: the default trim's leg gate switches (`Ngp3_*`, `Ngn3_*`) from one rvt fin to four lvt
  fins. At one fin the 128-fin source's gate lagged pbias by about 30 mV at the enable at ss.
- cp_bias: the pbias diode at four units, `Npb` at 64 fins and l640 and `Npb_n` at 32 fins, which
  keeps the up unit at 2.75 uA. At the enable pbias now sits 13, 27 and 6 mV above its final value at
  tt, ss and ff, against 42, 49 and 38 mV with run 5's pump.
- The bias and follower draw 30 uA more than in run 4, about 21 uW at tt. The detector is unchanged.

Steps on the way, each at ss with `FARM_NGSPICE=1`:

| Commit | Change against the one above | Largest change in five cycles after the enable | Balance at 0.45 V | Seeds 101 to 120 |
|---|---|---|---|---|
| "Pump sources, replica and amplifier at 16 fins and l640 a unit; dump follower tail at sixteen units ..." | run 5's sources, follower pair and loads at 16 fins and l80, tail of sixteen units, pbias diode and leg gate switches as above | -0.057 mV | not run | 8.77 ps (mean +0.25, sigma 2.84 ps) |
| "Dump follower pair and loads at 32 fins and l160 ..." | follower pair and loads at 32 fins and l160 | -0.043 mV | +3.04 ps | 7.14 ps (mean +0.07, sigma 2.36 ps) |
| "Dump follower tail back at eight units ..." | tail of eight units | -0.067 mV | +1.67 ps | 7.63 ps (mean -0.34, sigma 2.43 ps) |
| "Dump follower tail at sixteen units with loads of 64 fins ..." | tail of sixteen units, loads at 64 fins | -0.040 mV | +1.75 ps | 7.48 ps (mean -0.46, sigma 2.34 ps) |

- The larger follower pair took 0.48 ps off sigma on the second seed set. A likely reason, not checked,
  is that its offset now works on drain nodes of 128 fins.
- A tail of sixteen units gave 0.07 ps less sigma than one of eight, but with 32-fin loads it left
  them short of headroom at vcp 0.45 V, and the balance point there reached 3.04 ps against the 2 ps budget. The
  seeds 1 to 20 of that commit gave 4.05, 5.52 and 3.28 ps at tt, ss and ff.
- The run of 7.14 ps was made on the commit's devices before the commit itself, whose comments differ.
  The enable figures of the first two rows are from copies of their cells with the deck that holds
  the filter.

### Bench runs

`FARM_NGSPICE=1 signoff sim signoff/ashvel.toml pump --corner CORNER --out build/pump_CORNER`, 2026-12-23
from 01:44, on the commit "Dump follower tail at sixteen units with loads of 64 fins ...", one bench at a
time (three ngspice processes) beside the runs of other workers. The second seed set was run with
`PUMP_BENCH_SEEDS="101 ... 120"`. Every seed settled in its first run of 33 cycles. The first run at ff
found no operating point of the whole deck (a singular matrix at the detector's div side), so the bench
now solves it again with a 1 GOhm shunt after a failure, and ff was run on that commit ("Pump bench: the
operating point is solved again ...") from 02:16. The other corners did not need it.

| Corner | Seeds | Band, lock vctrl | Mean | Sigma | static_phase_error_ps | Worst seed | CPU | Wall |
|---|---|---|---|---|---|---|---|---|
| ss, 0.665 V, 105 C | 101 to 120 | 7, 0.3476 V | -0.46 ps | 2.34 ps | 7.48 ps (record figure), met | 107 at -5.83 ps | 478 s | 179 s |
| ss, 0.665 V, 105 C | 1 to 20 | 7, 0.3476 V | -0.38 ps | 1.74 ps | 5.62 ps, met | 13 at +3.30 ps | 523 s | 193 s |
| tt, 0.70 V, 25 C | 1 to 20 | 11, 0.3223 V | -0.68 ps | 1.18 ps | 4.22 ps, met | 13 at +1.83 ps | 611 s | 227 s |
| ff, 0.735 V, -20 C | 1 to 20 | 15, 0.3386 V | -0.72 ps | 0.89 ps | 3.39 ps, met | 13 at +1.18 ps | 728 s | 297 s |

Static error of each seed at ss (ps):

| Seeds | Static error |
|---|---|
| 1 to 10 | 0.31, -2.17, -1.18, -3.47, -1.24, -2.73, -0.67, -0.46, 0.24, 0.53 |
| 11 to 20 | 3.21, -1.05, 3.30, 0.35, -2.63, -0.52, 1.01, -0.85, -0.57, 0.91 |
| 101 to 110 | 1.20, -2.28, -0.08, -2.05, -3.32, -1.71, -5.83, -1.98, 1.72, -1.08 |
| 111 to 120 | 1.36, -0.06, 3.86, -0.99, -1.93, 2.01, -1.01, 3.82, -0.26, -0.60 |

- The aim of 7.5 ps is met at every corner on seeds 1 to 20 and at ss on seeds 101 to 120, there with
  0.02 ps to spare, which is well inside what 20 seeds can tell (about 16% on sigma). Seed 107 is still
  the worst at -5.83 ps (-6.96 ps in run 5); without it the other 19 seeds give -0.18 ps and 2.02 ps of sigma (6.25 ps).
- Against run 5 the mean moved from -1.32 to -0.46 ps on the second set and from -1.15 to -0.38 ps on
  the first, and sigma from 2.46 to 2.34 ps and from 1.75 to 1.74 ps.
- The detector, about 1.3 ps of sigma at ss in run 5's split, is now the largest part and was not
  touched. The split by device group was not run again on this pump.
- The CPU figures are those of a shared machine with the FARM build and cannot be held to the budget.
  The stock build on an idle machine was not run.

### Block budgets after the change

`FARM_NGSPICE=1 PUMP_VCP="0.20 0.45" tools/pump_balance.sh build/balance_final tt ss ff`, 2026-12-23 from
02:01 on the same commit, beside the enable deck. As in run 5, only the ends of the vcp window were run,
and the DC sweep covers 0.20 to 0.45 V in 10 mV steps.

| Corner | Balance at 0.20 / 0.45 V | Icp at trim 8, 0.325 V | Worst up/down mismatch (at) | Leakage, disabled, 105 C | Reset pulse |
|---|---|---|---|---|---|
| tt | -0.32 / +0.80 ps | 21.79 uA | 0.13% (0.20 V) | 0.010 nA | 33.9 ps |
| ss | -1.75 / +1.75 ps | 18.09 uA | 0.75% (0.20 V) | 0.022 nA | 44.9 ps |
| ff | 0.00 / +0.33 ps | 27.69 uA | 0.05% (0.20 V) | 0.023 nA | 27.4 ps |

- The balance stays under 2 ps at both ends at every corner, with 0.25 ps left at ss. Run 4's pump with
  today's detector gave -1.27 / +1.16 ps at ss (`PUMP_CELLS`, same date), so the change moved both ends
  out by about 0.5 ps there. The cause was not split.
- Icp, the up/down mismatch and the leakage are within their budgets. The reset pulse is the
  detector's own, with the phase-lock flag, and did not move.

Power-up at vcp 0.45 V, `FARM_NGSPICE=1 POWERUP_JOBS=3 POWERUP_SLOW=0 POWERUP_CASES="ss:-20 ss:105
tt:-20 ff:-20" tools/powerup.sh build/powerup 0.45`, 2026-12-23 from 02:05 on the same commit
(`runs/powerup.md`):

| Corner | Temp | Up settles | Down settles | Up | Down | Icp R1 |
|---|---|---|---|---|---|---|
| tt | -20 C | 10.5 (2.6) | 52.0 (13.0) | 21.29 uA | 21.29 uA | 106.5 mV |
| ss | -20 C | 12.8 (3.2) | 148.5 (37.1) | 17.51 uA | 17.50 uA | 105.0 mV |
| ss | 105 C | 15.0 (3.8) | 82.8 (20.7) | 17.03 uA | 17.01 uA | 102.2 mV |
| ff | -20 C | 23.5 (5.9) | 24.0 (6.0) | 26.98 uA | 26.98 uA | 107.9 mV |

The script passes: the worst is 148.5 ns (37.1 cycles) at ss, -20 C, within 64 cycles, and Icp R1 is
within 110 mV +-10%. The up current settles in 10.5 to 23.5 ns against up to 91.5 ns in run 5, because
the pbias diode runs four units. tt and ff at 105 C and the slow ramp were not run.

### With the third flag design

The pump of this run was merged with the third design of the phase-lock flag (`runs/phase_lock.md`),
which adds two-fin taps on up and dn. The second seed set at ss on the merged commit ("Merge branch
'flag2' into int3", `FARM_NGSPICE=1 PUMP_BENCH_SEEDS="101 ... 120" signoff sim signoff/ashvel.toml pump
--corner ss`, 2026-12-23 from 03:15, beside two loop benches) gave 7.48 ps (record figure, mean
-0.42 ps, sigma 2.35 ps), met with 0.02 ps to spare, in 694 CPU s. The loop bench at ss and ff ran on
this pump with the second flag design (`runs/loop_corners.md`, run 10). The bench's own seeds on the
merged design are in the fresh-clone CI (`runs/ci.md`).

Not run: the split by device group on this pump, and the pump bench with the stock ngspice outside CI.

### At ff after the first fresh-clone CI of 2026-12-23

In that CI the charge run of seed 11 at ff stopped with a time step too small at 1.98 ns, and the
bench failed (`runs/ci.md`). The same deck stopped at the same instant with the faster build and ran to
its end at chgtol 1e-16, and the bench now repeats a stopped charge run once that way. The bench at ff
on the commit with the repeat (`FARM_NGSPICE=1 signoff sim signoff/ashvel.toml pump --corner ff`,
2026-12-23 from 04:36, beside the loop bench at ff) gave 3.39 ps (mean -0.76 ps, sigma 0.88 ps) in
1018 CPU s, with all 20 seeds run. Its seed 11 did not stop in that run, so the repeat itself was not
taken there: the operating point of the faster build placed the deck differently.
