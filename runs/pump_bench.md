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
- runs each of seeds 1 to 20 for 36 cycles from that error, and again for 96 cycles if it has not
  settled but lies within 50 ps.

A run is settled when the means of the two halves of its last 32 cycles differ by at most 0.5 ps, and its
static error is the mean detector error (divider edge minus reference edge) over the last 16 cycles.
static_phase_error_ps is |mean| + 3 sigma over the 20 seeds. A seed that stops, or has not settled,
fails the bench. The step is limited to 1 ns between edges, with chgtol 3e-16 and guard breakpoints
around every reference edge, and ngspice lowers trtol to 1 because of the XSPICE device.

All runs are schematic, made with `signoff sim` on a copy of the configuration that adds the bench,
on 2026-12-20, with the detector and pump of "Detector and pump: equal-depth switch drive and bypassed
leg gates". The threshold offset and its check on one device are described in the buffer bench record.

## Results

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
