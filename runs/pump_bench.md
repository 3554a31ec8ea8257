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
- runs the nominal loop for 48 cycles from a zero detector error, and takes its settled error;
- runs each of seeds 1 to 20 for a 30-cycle probe from that error, fits a + b r^k to the probe's last
  18 detector errors, and runs the seed again for 36 cycles from the fitted final error with the
  filter at the lock point, which is the seed's steady state if the fit is right; a seed whose second
  run has not settled gets one more run of 36 cycles from a fit to it. (The first run below used one
  run of 36 cycles from the nominal error, and 96 for a seed that had not settled.)

A run is settled when the means of the two halves of its last 32 cycles differ by at most 0.5 ps, and its
static error is the mean detector error (divider edge minus reference edge) over the last 16 cycles.
static_phase_error_ps is |mean| + 3 sigma over the 20 seeds. A seed that stops, or has not settled,
fails the bench. The step is limited to 1 ns between edges, with chgtol 3e-16 and guard breakpoints
around every reference edge, and ngspice lowers trtol to 1 because of the XSPICE device.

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
