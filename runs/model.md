# Loop model runs

The loop model (`build/bin/ashvel_model`, `doc/model.rst`) runs from a corner's parameter file. The
model bench (`benches/loop model`) measures the blocks, appends the noise rows and runs
`ashvel_model rows`. The loop bench (`benches/loop`) measures the blocks its step runs need at its own
lock point and runs `ashvel_model step` from the starts of its transistor step runs.

## Model bench rows

`signoff sim signoff/ashvel.toml model --corner CORNER` with FARM_NGSPICE=1, 2026-12-23 from 08:09
(tt), 08:24 (ss) and 08:29 (ff), on a machine shared with other runs. Every figure of the jitter rows
is an estimate from simulated sensitivities and device noise, with flicker from BSIM-CMG's defaults.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock point near 6 GHz (band, vctrl) | 12, 0.3638 V | 7, 0.3459 V | 16, 0.3759 V | |
| Cold-start Kvco/f (band for N = 24), trim | 1.193 per volt, 5 | 1.115 per volt, 5 | 1.272 per volt, 4 | |
| bandwidth_low_mhz | 3.480 (N = 18, band 18) | 3.420 (N = 24, band 6) | 3.353 (N = 20, band 20) | at least 3 |
| bandwidth_high_mhz | 4.997 (N = 29, band 8) | 4.698 (N = 20, band 11) | 4.489 (N = 30, band 11) | at most 8 |
| phase_margin_deg | 61.3 | 62.7 | 54.2 | at least 50 |
| Drift case, not a row (lock point at the low preset) | 1.49 MHz, 46.9 deg | 1.74 MHz, 58.1 deg | 1.39 MHz, 33.4 deg | |
| jitter_fallback_ps | 2.044 | 2.542 | 1.858 | at most 5 |
| jitter_injection_ps | 0.692 | 0.814 | 0.618 | at most 3 (stretch 2.5) |
| bench_cpu_s (FARM_NGSPICE=1, shared machine) | 202.6 | 179.0 | 217.4 | 480 |

The fresh-clone CI of 2026-12-23 at 08:50 (stock ngspice) gave the same figures to every printed digit,
with the bench at 234, 207 and 271 CPU s. The same figures from the committed parameter files (`make model-params` with FARM_NGSPICE=0,
`runs/model_bench.md`) agree within 0.01 ps of jitter and to every printed digit of the loop rows.
By source, at tt in fallback: R2 1.34 ps, R1 1.28 ps, ring 0.75 ps, pump 0.38 ps, ref_pfd 0.05 ps and
div_pfd 0.03 ps alone; with injection: R2 0.46, R1 0.39, ring 0.29, pump 0.14 and the injection
instant 0.09 ps. The loop filter's resistors lead in both modes at every corner.

The drift case is the design review's case 30: a lock point pushed into the knee of the tuning curve
after calibration, which the counts cannot see. It stays a note, as the architecture's plan keeps it
for the tuning-voltage window monitor.

## Linear figures against the time-domain loop

`model/tests/test_crosscheck.cpp` applies a 0.5 ps reference step to the time-domain loop in
fallback on the tests' synthetic corner (trim 8, N = 24) and takes the closed-loop transfer from the
step's increments. In `make -C model test` of 2026-12-23 it gave 4.54 MHz and 1.53 dB of peaking,
against 4.76 MHz and 1.59 dB from the linear loop with the half-period lag, which the bandwidth rows
use. The sampled loop is thus about 5% slower than the linear figure on that corner. At the lowest
row figure (3.35 MHz at ff) that leaves 0.35 MHz, more than 5% of it.

## Circuit fault

`tests/faults/pump_trim_leg.patch` draws the sources of trim leg 2 with the fins of leg 1. Before the
fault was run under signoff, its effect was estimated on the committed parameter files with two unit
currents taken off every Icp row whose trim holds bit 2: bandwidth_low_mhz fell to 2.23, 2.08 and
2.03 MHz at tt, ss and ff (2026-12-23, a run outside the benches). In the fresh-clone CI of
2026-12-23 at 08:50 the fault run gave 2.24, 2.09 and 2.04 MHz, caught at every corner
(`runs/ci.md`).

## Model against transistors

The loop bench measures the blocks that its model step runs read at its own band and lock point
(`model_step_blocks`, in a folder of its own), with its in-situ law of the band as the ring's rows, and
runs `ashvel_model step` from the starts of its transistor runs: the fallback pair at the settled vctrl
with the settled error +-20 ps, and the injection step against the spur run at the checks' vctrl. The
figure is the largest gap between the two responses (each run less the run it is judged against) over
the detector edges they share, as a share of the applied step (`ashvel_measure agreement`).

| Run | Fallback pair (40 ps) | Injection step (20 ps) | Model cycle, speed-up |
|---|---|---|---|
| Loop bench at tt, `signoff sim ... loop --corner tt`, FARM_NGSPICE=1, 2026-12-23 from 08:25 | 1.24% (0.50 ps at edge 5 of 11) | 12.3% (2.46 ps at edge 0 of 11) | 3.35 us, 5.0e6 against the transistor pair's 16.9 s a cycle |
| Loop bench in the fresh-clone CI of 2026-12-23 at 08:50, stock ngspice, tt | 1.24% (0.50 ps at edge 5) | 12.30% (2.46 ps at edge 0) | 4.35 us, 3.9e6 |
| The same CI, ss | 0.98% (0.39 ps at edge 5) | 10.75% (2.15 ps at edge 0) | 2.70 us, 6.0e6 |
| The same CI, ff | 10.36% (4.14 ps at edge 10) | 11.03% (2.21 ps at edge 0) | 5.30 us, 6.3e6 |
| Outside the bench at ff: the transistor runs of `runs/loop_corners.md` run 11 (2026-12-23, 04:36) and blocks measured by `model_step_blocks` at that run's band 16 and 0.3732 V (FARM_NGSPICE=1, 2026-12-23) | 10.4% (4.14 ps at edge 10) | 11.0% (2.21 ps at edge 0) | not timed |

At ff the model's pair removes 0.85 of the step in ten cycles against the transistors' 0.95, so its
largest gap is at the end of the run. With injection the largest gap is at the first edge after the
pulse, where the model's one-pulse correction from the injection rows differs from the transistors'
by about 2.5 ps at both corners.

The loop bench at tt took 3943 CPU s with FARM_NGSPICE=1 on a machine shared with the model bench at ss
and ff. Its other figures matched the fresh-clone CI of 2026-12-23 at 03:41: spur -35.91 dBc, power
3.88 mW, probe beta 0.384, pulled in by cycle 175.

## Rows at every lock point in service

`build/bin/ashvel_model rows model/params/CORNER.params` on the parameter files of `make model-params`
of 2026-12-23 at 23:20 (FARM_NGSPICE=1), with the logic's band margin of two counts, trim product 500
and the monitor's measured thresholds, 2026-12-23 at 23:36.

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth_low_mhz | 3.4730 | 3.3053 | 3.8159 |
| bandwidth_high_mhz | 6.6019 | 6.6260 | 6.6602 |
| phase_margin_deg | 61.3074 | 60.0489 | 56.3863 |
| jitter_fallback_ps | 2.0436 | 2.3494 | 1.6729 |
| jitter_injection_ps | 0.6920 | 0.8080 | 0.6114 |
| Trims of cold starts at each temperature end | 5 at -20 C, 5 at 25 C, 6 at 105 C | 6 at -20 C, 6 at 105 C | 5 at -20 C, 6 at 105 C |

- tt: lowest bandwidth at vctrl 0.3270 V, band 23, ring at -20 C, trim 5 set with the ring at -20 C, Kvco/f 0.844 per volt, Icp 13.61 uA; lowest margin at vctrl 0.3270 V, band 23, ring at -20 C, trim 5 set with the ring at -20 C, Kvco/f 0.844 per volt, Icp 13.61 uA; window room: band picks land from 0.3421 V (N = 28, band 7, ring at 105 C) to 0.4136 V (N = 26, band 10, ring at 105 C), 9.6 mV above the low threshold and 23.7 mV below the high one, against 6 mV; with no monitor the lock point can drift to the window's bottom at 0.20 V, where the lowest bandwidth is 0.7054 MHz at vctrl 0.2170 V, band 15, ring at -20 C, trim 5 set with the ring at -20 C, Kvco/f 0.087 per volt, Icp 13.74 uA, and the lowest phase margin 27.9821 deg at vctrl 0.2170 V, band 15, ring at -20 C, trim 5 set with the ring at -20 C, Kvco/f 0.087 per volt, Icp 13.74 uA
- ss: lowest bandwidth at vctrl 0.3100 V, band 18, ring at -20 C, trim 6 set with the ring at -20 C, Kvco/f 0.680 per volt, Icp 13.59 uA; lowest margin at vctrl 0.3560 V, band 17, ring at -20 C, trim 6 set with the ring at -20 C, Kvco/f 1.305 per volt, Icp 13.32 uA; window room: band picks land from 0.3260 V (N = 16, band 16, ring at 105 C) to 0.4071 V (N = 30, band 4, ring at 105 C), 10.3 mV above the low threshold and 8.3 mV below the high one, against 6 mV; with no monitor the lock point can drift to the window's bottom at 0.20 V, where the lowest bandwidth is 0.5286 MHz at vctrl 0.2130 V, band 15, ring at -20 C, trim 6 set with the ring at -20 C, Kvco/f 0.058 per volt, Icp 13.73 uA, and the lowest phase margin 29.9070 deg at vctrl 0.2130 V, band 15, ring at -20 C, trim 6 set with the ring at -20 C, Kvco/f 0.058 per volt, Icp 13.73 uA
- ff: lowest bandwidth at vctrl 0.4650 V, band 27, ring at 105 C, trim 5 set with the ring at -20 C, Kvco/f 0.882 per volt, Icp 16.86 uA; lowest margin at vctrl 0.4650 V, band 27, ring at 105 C, trim 5 set with the ring at -20 C, Kvco/f 0.882 per volt, Icp 16.86 uA; window room: band picks land from 0.3589 V (N = 22, band 15, ring at 105 C) to 0.4265 V (N = 28, band 11, ring at 105 C), 9.9 mV above the low threshold and 32.7 mV below the high one, against 6 mV; with no monitor the lock point can drift to the window's bottom at 0.20 V, where the lowest bandwidth is 1.0582 MHz at vctrl 0.2210 V, band 15, ring at -20 C, trim 5 set with the ring at -20 C, Kvco/f 0.124 per volt, Icp 17.42 uA, and the lowest phase margin 26.8395 deg at vctrl 0.2210 V, band 15, ring at -20 C, trim 5 set with the ring at -20 C, Kvco/f 0.124 per volt, Icp 17.42 uA
