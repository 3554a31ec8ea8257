# Window monitor record

vctrl_monitor compares vc1 with 0.475 and 0.625 of the supply. A 1 MOhm ladder (times res_scale) sets
the two taps and is switched off at its top by bias_en. Each threshold has a preamplifier that runs
all the time, a 40-fin l640 slvt pair with 900 kOhm loads, followed by an NMOS StrongARM latch that
mon_clk fires, and a NOR set-reset latch behind equal buffers that holds the flag until the next
sample. bias_en low holds both latches in reset, clears both flags and turns off the ladder and the
preamplifier bias, so the operating point is then unique.

## Sizing

| Part | Size | Reason |
|---|---|---|
| Preamplifier pair | slvt, l640, 40 fins a side | 1280 fin-lengths, 0.99 mV sigma for the pair. slvt keeps the tail above 0.15 V at the low threshold at ss |
| Preamplifier loads | 900 kOhm, 0.5 uA tail | about 0.25 V of drop and a gain near 8. Resistors carry no mismatch |
| Latch pair | lvt, l80, 16 fins a side | 64 fin-lengths, divided by the preamplifier gain |
| Latch cross pairs | lvt, l40, 8 fins | 16 fin-lengths against offset |
| Ladder switch | pmos lvt, 16 fins | under 0.1% of the string, which does not follow res_scale |
| Tap and output capacitors | 1 pF a tap, 10 fF a preamplifier output | the latch's kick on the preamplifier outputs (about 40 mV, common) recovers in about 9 ns |

We chose a sized pair over auto-zeroing. A latch straight on vc1 with its pair sized for offset
kicked vc1 by 0.28 mV, so the pair went into a preamplifier whose operating point does not move at a
sample. The input pair's area then costs no kickback, and its 40 fF of gate load on C1 is 0.1%.

## Testbench

`benches/monitor` is a command bench (bench `monitor`, cell vctrl_monitor). It runs:

- the thresholds of the nominal block and of mismatch seeds 1 to 20 (25 mV/sqrt(fins) at 20 nm on
  every device), four runs at a time. Each run is `benches/model_monitor.sp`, the model bench's
  template. Two instances, one for each threshold, have vc1 on 40 pF and 5 kOhm (times the passive
  scales) from a DC level. Each sample is a run of its own that starts from its operating point, and
  mon_clk rises at 0.2 ns. Eight halvings of a bracket of 20 mV either side of the ladder ratio give
  the threshold to 0.16 mV. A run also checks that every comparator decided and that the threshold
  lies inside its bracket;
- one monitor with vc1 on C1 and R1 at five levels (the window's ends at 0.2 and 0.45 V times
  vdd/0.7, both ladder ratios and their mean). Each run takes one sample at 1 ns and its reset at 5 ns.
  The kickback is the largest move of vc1 from its start. The power is the supply charge from just
  before the sample to the end of the run, with the static draw before the sample taken for the rest
  of a 256 ns period. The flags are checked after mon_clk falls, except within 1 mV of a threshold,
  and with bias_en low both flags must be cleared.

The spread is 3 sigma about the mean of the 20 seeds. The shift is the nominal threshold less the
ladder ratio times vdd.

## Runs

Every run is `signoff sim signoff/ashvel.toml monitor --corner CORNER` on 2026-12-23. The machine had a
load of about 3 on 8 cores from other work during the final runs.

| Run | Corner | FARM_NGSPICE | CPU | Wall |
|---|---|---|---|---|
| M-tt | tt, 0.70 V, 25 C | 0 | 155.8 s | 50.3 s |
| M-ss | ss, 0.665 V, 105 C | 0 | 140.2 s | 46.1 s |
| M-ff | ff, 0.735 V, -20 C | 0 | 151.3 s | 52.3 s |

The same design at FARM_NGSPICE=1 gave the same figures at every corner (198.7, 171.3 and 207.8 s
of CPU on a more loaded machine).

## Figures

| Figure | Budget | M-tt | M-ss | M-ff |
|---|---|---|---|---|
| threshold_low_v | | 0.33242 | 0.31564 | 0.34905 |
| threshold_low_ratio | 0.475 | 0.47489 | 0.47465 | 0.47489 |
| threshold_low_shift_mv | reported | -0.08 | -0.24 | -0.08 |
| threshold_low_spread_mv | 5 | 3.23 | 3.81 | 3.01 |
| threshold_high_v | | 0.43727 | 0.41539 | 0.45914 |
| threshold_high_ratio | 0.625 | 0.62466 | 0.62465 | 0.62468 |
| threshold_high_shift_mv | reported | -0.23 | -0.24 | -0.23 |
| threshold_high_spread_mv | 5 | 3.73 | 4.03 | 3.68 |
| kickback_uv | 100 | 4.70 | 2.87 | 8.07 |
| power_uw | 20 | 1.685 | 1.343 | 2.316 |

Every budget holds at every corner. The farthest single seed from the ladder ratio was 3.2 mV away
(M-ss, seed 6, high threshold at 418.83 mV against 415.63 mV), shift included. The seed mean sits
0.25 to 0.7 mV above the nominal threshold. The same seeds serve every corner, and sigma over the
square root of 20 is near 0.3 mV.

- Kickback is largest at the top of the window, 4.7 uV at 0.45 V against 1.6 uV at the low ratio
  (M-tt), and largest at ff, where C1 is 32 pF.
- Almost all of the power is static: 1.63 uW at tt of 1.69 uW, of which the ladder takes 0.49 uW
  and the preamplifiers and their bias the rest. A sample and its reset add about 0.05 uW at the
  64-cycle rate.
- The kickback deck and the bisection disagreed by 0.23 mV about a level just under the high
  threshold (tt, before the flag check skipped levels within 1 mV of a threshold).

## Crossings

`signoff sim signoff/ashvel.toml monitor` at the four crossings of the specification's ranges on
2026-12-24, with FARM_NGSPICE=1, `-j 3` and the bench confined to three cores, on a machine with a load
of 42 to 47 from other work (so the CPU reads high). The crossings are given as `--at` on the nearest
corner (`runs/crossings.md`, model bench and window monitor at the four crossings).

| Run | Condition | Commit | CPU | Wall |
|---|---|---|---|---|
| M-ss_cold | ss, 0.665 V, -20 C, passives 1.2 (`--corner ss --at temp=-20`) | tree of 1e1dd45 | 344.9 s | 227 s |
| M-ff_hot_low_vdd | ff, 0.665 V, 105 C, passives 0.8 (`--corner ff --at temp=105 --at vdd=0.665`) | 3b9b832 | 125.1 s | 63 s |
| M-ss_low_passives | ss, 0.665 V, 105 C, passives 0.8 (`--corner ss --at res_scale=0.8 --at cap_scale=0.8`) | 3b9b832 | 136.2 s | 72 s |
| M-ff_high_passives | ff, 0.735 V, -20 C, passives 1.2 (`--corner ff --at res_scale=1.2 --at cap_scale=1.2`) | 3b9b832 | 135.8 s | 77 s |

| Figure | Budget | M-ss_cold | M-ff_hot_low_vdd | M-ss_low_passives | M-ff_high_passives |
|---|---|---|---|---|---|
| threshold_low_v | | 0.31580 | 0.31564 | 0.31564 | 0.34905 |
| threshold_low_ratio | 0.475 | 0.47488 | 0.47465 | 0.47465 | 0.47489 |
| threshold_low_shift_mv | reported | -0.08 | -0.24 | -0.24 | -0.08 |
| threshold_low_spread_mv | 5 | 3.33 | 3.82 | 4.10 | 2.89 |
| threshold_high_v | | 0.41539 | 0.41539 | 0.41523 | 0.45930 |
| threshold_high_ratio | 0.625 | 0.62465 | 0.62465 | 0.62441 | 0.62489 |
| threshold_high_shift_mv | reported | -0.24 | -0.24 | -0.39 | -0.08 |
| threshold_high_spread_mv | 5 | 3.83 | 4.35 | 4.22 | 3.47 |
| kickback_uv | 100 | 2.03 | 9.08 | 5.19 | 4.77 |
| power_uw | 20 | 1.195 | 2.080 | 1.910 | 1.591 |

Every budget holds at every crossing. The largest spread is 4.35 mV (high threshold, ff_hot_low_vdd),
and the seed farthest from the seed mean lies 3.2 mV from the ladder ratio (ss_low_passives, seed 6,
high threshold at 418.83 mV against 415.63 mV). Kickback is largest at ff_hot_low_vdd (9.08 uV), where
C1 is at 0.8 of its value. Power is highest at res_scale 0.8 (1.91 and 2.08 uW) and lowest at 1.2 (1.20
and 1.59 uW).

At ss_cold the bench needed its repeats. Seeds 6 and 14 found no operating point at some levels of
the bisection, with every node NaN, also with gmin 1e-10, and solved with rshunt 1e10 (seed 9 took
the gmin repeat). The kickback deck's last operating point, with bias_en low, failed the same way
and ran with rshunt 1e10, which moved its kickback by 2% and its power by 0.4% against the first
run's levels that had solved. The bench now makes both repeats, and its first two runs at ss_cold
failed before they were added (`runs/crossings.md`, runs that failed). Double wire load was not run.

## Leakage into vc1

A plain deck of the block with vc1 held by a source (2026-12-23, FARM_NGSPICE=1) drew 1 to 11 pA from
vc1 with bias_en high at 0.33 and 0.45 V, and 0.11 to 0.31 nA with bias_en low, at tt, ss and ff.
Both are far under the pump's 10 nA.

## Not covered

- The thresholds are taken at DC. vc1 moves by well under 1 mV in a sample period in service.
- Supply noise and device noise are not simulated. By hand, the preamplifier's input noise is near
  70 nV/sqrt(Hz) over a noise bandwidth near 20 MHz, or about 0.3 mV rms per sample, which the
  logic's four-sample filter sees as a slightly soft threshold.
- The loop bench at tt with the monitor in its core decks (signoff sim, FARM_NGSPICE=1, 2026-12-23 at
  22:56 and again at 23:40 with the monitor started from its operating point) did not settle its
  fallback run, from charge that the monitor's input pair draws from vc1 after a start from uic (40 ns
  runs of the settling deck with and without the monitor, and with its vc1 pin held apart). The core
  decks now leave the monitor out, which is pending (``monitor_loop_deck``, doc/failures.rst).
