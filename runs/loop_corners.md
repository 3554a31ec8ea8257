# Loop bench at every corner, two-run form

The whole transistor loop takes 30 to 40 CPU minutes a leg (`runs/loop_tt.md`), so the loop bench uses
the specification's two-run form at tt, ss and ff. Every figure is from the schematic.

## How the bench runs

The bench was rebuilt on 2026-12-21 (run 7 below) so that its runs start from the presets, its settled
states are settled, and its step check asks for a correction of the right size, and its runs were made
cheaper on 2026-12-22 (run 8). Earlier runs (1 to 6) used the form described in their own sections.

- **Band and ring law.** The band is the sequencer's choice at the mid preset (as the supply scales it):
  the band below 6 GHz whose faster neighbour reaches it, found with the ring and its real loads alone
  (`benches/lib/ring_runs.sh`). The same ring runs at the window ends and the low and high presets give
  the law's shape. Three runs of the whole transistor core, pump and injector off, 5 mV below and above
  the shape's lock point and 10 mV above it, each measured over ten periods after 4 ns, give its level;
  the shape is scaled to them and their own points stand within 15 mV (`ashvel_measure law`). Every core
  deck starts its static inputs at their levels.
- **Injection probe.** A transistor run of 7 reference cycles with the pump held and injection on, from
  a 30 ps error, gives the injection strength beta and the injection-locked detector error.
- **Phase model.** The injection runs of the model replace ring_vco, the divider and the retimer by one
  phase model (`ring_phase_stand_in`, bench use only), fitted in up to three passes to the probe
  (`ashvel_measure fit-next`). Every other block is transistors. Its phase node holds the phase less
  6 GHz times time, and it runs at the transistor decks' step limit.
- **Oscillator core.** The fallback runs from the lock point replace the same three blocks by an XSPICE
  square oscillator at the law over 24 (`ring_divided_stand_in`), whose edges are breakpoints, with guard
  oscillators and guard corners around the edges and large steps between.
- **Pull-in from the presets.** Fallback, band from the search, vctrl at the mid preset, the bias from
  zero, 20 ps error, on the phase model at a 4 ps limit (3.3 ps at ff): at most 96 cycles and 48 more
  for each percent of the mid preset's frequency offset, stopped earlier by a bench-only monitor once
  the mean of |up - dn| over about 8 cycles is under 20 ps of each reference period, and the last 16
  cycles must lie inside the 30 ps enable window.
- **Fallback settled.** On the oscillator core, from the law's lock point (where the law runs at exactly
  N fref) and a zero error, 64 cycles, and 96 more from its last errors if it has not settled. Settled
  means the halves of the last 32 cycles within 0.5 ps, the 5 ps window, vctrl moving under 1 uV a
  cycle, and what is left of the slow mode under 0.3 ps, measured as the distance from the fixed point
  of a two-state fit of error and vctrl (`ashvel_measure settled`).
- **Injection settled.** Held runs of the fitted model (pump off) at the lock point and 2 mV below give
  the vctrl where the injection-locked error equals the fallback error (`ashvel_measure held`). From
  there, with the fallback error, 40 cycles with injection and pump on, and once more from its fixed
  point. Settled means the same halves, window and vctrl rules and the error within 0.3 ps of the
  fallback run's.
- **Transistor checks.** Two transistor runs of 8 cycles with injection and pump on give the
  transistors' own injection-locked error: the first near where the probe's error, moved by the law's
  slope over the probe's beta, meets the fallback error, the second moved by the held runs' slope for
  the first one's gap. A secant through them places the injection step and spur runs
  (`ashvel_measure secant`). The first runs beside the model's fits.
- **Transistor runs.** From each settled state the whole transistor core runs 10 reference cycles with
  the reference after 3.3 ns: fallback +20 ps against -20 ps, injection +20 ps against the spur run.
  Every cycle must hold exactly 24 output cycles, and the pair's difference must shrink by at least
  half of what the model removes from the same start and step (`ashvel_measure step --model-removed`).
  Injection must show a probe beta of at least 0.2 and a first-cycle shrink 0.15 above the pump alone.
  The transistor divider timing is run once, at the law's lock point, and scaled by the law's frequency
  ratio for the other start points (`ashvel_measure edge-scale`). The transistor decks hold vcp, vc1
  and vctrl at the start vctrl until 2.5 ns, so that the ring's start leaves no charge on the filter.
- **Spur run.** 18 reference cycles in injection mode from the settled state, spur from the last 16
  periods, printed only if D of the two halves differs by less than 10%. Power from the last 16.

## Attempts

| Run | Circuit | tt | ss | ff |
|---|---|---|---|---|
| 1 | first-cut pump; single-run step check | fallback settled at 6.71 ps; its +20 ps transistor run rose from 24.5 to 26.0 ps and came back to 24.7 ps, so no correction was seen; injection locked, spur -32.1 dBc (D 3.15 ps) | all rows met, spur -37.3 dBc | not run |
| 2 | balanced switch drive; step judged against the opposite step | the pump's leg gates started 0.7 V high under uic, and the loop first went 20 ps further out (stopped, not recorded) | as tt | as tt |
| 3 | supply in the initial conditions | every row met: fallback settled at 0.52 ps, spur -37.0 dBc | fallback not settled in 150 cycles (halves -7.10 and -6.59 ps); first-cycle shrink 0.26 against 0.3; spur not settled (D 0.292 and 0.254 ps) | every row met, spur -40.7 dBc (D 1.18 ps) |
| 4 | injector pull-down 140 fins; ring law on the held vctrl; fallback settling 200 cycles; shrink read against the applied step | fallback settled at 0.54 ps, injection at 1.85 ps; rest not kept | fallback settled at -5.02 ps, injection at -4.67 ps; rest not kept | not kept |
| 5 | pump matching changes, cp_bias mirrors at l160, rvt l40 preset switches; up to five fit passes | every row met: fallback settled at 0.57 ps, injection at 1.74 ps, spur -35.0 dBc (D 2.29 ps) | CI: every row met: fallback settled at -0.55 ps, injection at -2.77 ps, first-cycle shrink 0.356, spur -44.0 dBc (D 0.85 ps), 2.47 mW; CPU 5996 s | CI: fallback settled at 0.23 ps, injection at 3.62 ps, first-cycle shrink 0.346, spur -35.0 dBc (D 2.29 ps), 5.88 mW; CPU 8168 s; the -20 ps fallback run counted 23 in one cycle, which was the bench's count window (doc/failures.rst), and reads 24 throughout after the fix |
| 6 | pump sources, replica and pbias diode at 8 fins and l320 a unit | CI: every row met: fallback settled at 0.47 ps, injection at 1.70 ps, shrink 0.414, spur -35.2 dBc (D 2.25 ps), 3.71 mW; CPU 7040 s | every row met: fallback settled at -0.63 ps, injection at -3.04 ps, first-cycle shrink 0.353, spur -44.1 dBc (D 0.84 ps), 2.47 mW; CPU 6752 s (the CI at ss gave the same figures, CPU 6586 s) | CI: every row met: fallback settled at 0.22 ps, injection at 3.55 ps, shrink 0.360, spur -35.1 dBc (D 2.25 ps), 5.88 mW; CPU 9586 s |

Runs 1 to 4 were made on 2026-12-20 and 2026-12-21: `signoff sim signoff/ashvel.toml loop --corner tt`
for tt, and the bench under `tools/corner_env.sh` at ss and ff. The run folders of run 4 did not
survive the machine's build tree; the settled errors above were read from them while it ran. Run 5 is
the bench under `tools/corner_env.sh` at tt on 2026-12-21, and the fresh-clone CI of that day at every
corner (`runs/ci.md`).

- In run 1 the transistor ring ran about 0.04% slower than the phase model's law at the same vctrl.
  Power-up lifts vctrl about 0.3 mV above its preset while the search measures the ring, and the
  ring's floating bank nodes slow it by another 0.009% over 20 ns. The law now takes the mean vctrl of
  the periods it measures, and the step is judged against a second run, so a drift common to both
  cancels.
- In run 3 the -20 ps fallback run at tt moved by 28 ps in ten cycles and the +20 ps run by 0.2 ps,
  which is the drift of the previous point plus a correction of about 1.5 ps a cycle each way.
- Up to run 4 the fallback loop settled near -5 to -6 ps at ss, against a balance point of -0.4 ps in
  the open-loop sweep at 0.35 V, and the closed-loop pump bench gave -5.6 ps too. The cause was 23 nA
  of leakage from the off preset switches into vcp at ss and 105 C (doc/failures.rst). With rvt l40
  switches the fallback settling run at ss settled at -0.55 ps (a run of run 5's code at ss that was
  stopped by an edit of the bench after its settling runs; its injection settling run settled at
  -2.77 ps).
- At tt the fit of the phase model to the transistor's injection strength swung across it in three
  passes (0.71, 0.85, 0.42 against 0.554), so the bench now takes up to two more passes from a secant
  in log-log and keeps the pass nearest the transistor's beta.

## Results of run 5

The bench at tt under `tools/corner_env.sh`, 2026-12-21, on commit "Loop bench: up to five fit passes
of the phase model, secant after the third" (12 to 16 ngspice processes on 8 cores for most of it, so
the CPU figures are high).

| Figure | tt |
|---|---|
| Band, start vctrl, free-running frequency | 11, 0.32239 V, 5.99818 GHz |
| Injection beta, transistor probe / phase model (fit pass 3) | 0.554 / 0.573 |
| Fallback settling run, 200 cycles: mean of the last 16, halves of the last 32 | 0.565 ps; 0.714 and 0.565 ps |
| Fallback transistor runs, +-20 ps: counts, deviation first and last | 24 to 24; 39.99 and 12.00 ps |
| Injection settling run, 64 cycles: mean, halves | 1.742 ps; 1.770 and 1.742 ps |
| Injection transistor step run: counts, deviation first and last, first-cycle shrink | 24 to 24; 11.72 and -0.12 ps; 0.414 (fallback 0.000) |
| Spur run, 36 cycles: drift D in the two halves, spur | 2.29 and 2.23 ps; -35.0 dBc |
| Power, last 16 cycles | 3.71 mW |
| locked_fallback, locked_injection | 1, 1 |
| CPU: search and biases, settling runs, fits, transistor runs, spur, whole bench | see below; 5696 s |

CPU of each run (s): settle_fallback 1802, settle_injection 568, injection probe 268, fits 93 + 76 + 89 +
79, step runs 334 + 344 + 339, spur 877. The rest (search, bias runs) is about 1000 s.

The ss and ff figures of run 5 are those of the fresh-clone CI, in `runs/ci.md`.

## Run 6 at ss

The bench at ss under `tools/corner_env.sh`, 2026-12-21 (`build/me/run_bench.sh loop ss`), with the
pump of the third matching attempt (sources at l320), beside the pump bench at ss, the power-up script
and the pump crossings, so the CPU figures are those of a loaded machine. tt and ff of this pump come
from the second fresh-clone CI run of 2026-12-21 in `runs/ci.md`.

| Figure | ss |
|---|---|
| Band, start vctrl, free-running frequency | 7, 0.34817 V, 6.00062 GHz |
| Injection beta, transistor probe / phase model (fit pass 2) | 0.374 / 0.371 |
| Fallback settling run, 200 cycles: mean of the last 16, halves of the last 32 | -0.628 ps; -0.450 and -0.628 ps |
| Fallback transistor runs, +-20 ps: counts, deviation first and last | 24 to 24; 39.98 and 13.56 ps |
| Injection settling run, 64 cycles: mean, halves | -3.042 ps; -3.109 and -3.042 ps |
| Injection transistor step run: counts, deviation first and last, first-cycle shrink | 24 to 24; 12.93 and -0.28 ps; 0.353 (fallback 0.000) |
| Spur run, 36 cycles: drift D in the two halves, spur | 0.84 and 0.80 ps; -44.1 dBc |
| Power, last 16 cycles | 2.47 mW |
| locked_fallback, locked_injection | 1, 1 |

CPU of each run (s): settle_fallback 2279, settle_injection 755, injection probe 289, fits 112 + 110 +
104, step runs 380 + 373 + 365, spur 1148; whole bench 6752 s, wall 69 min.

## Run 7: pull-in from the presets, settled states, correction against the model

The rebuilt bench (see "How the bench runs") at tt, ss and ff, outside signoff under
`tools/corner_env.sh` with the session's faster ngspice build, 2026-12-21, on commit "Loop bench: second
injection run moved by the held runs' slope" (tt and ss on the commit before it, whose code differs only
in a second injection run that neither corner needed). Three corners ran side by side on 8 cores, so the
CPU figures are of a loaded machine and of the faster build. A `signoff sim` of the bench at tt on the
same code gave the same figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band (sequencer's rule), law's lock point | 12, 0.36338 V | 7, 0.34834 V | 16, 0.37341 V |
| Mid preset below the target | 4.32% | 4.18% | 3.88% |
| Pull-in: cycles run, cycle from which the error stays inside 30 ps | 303, 174 | 297, 257 | 282, 99 |
| Injection beta, transistor probe / phase model | 0.374 / 0.389 | 0.351 / 0.341 | 0.410 / 0.417 |
| Fallback settled error (runs) | -0.311 ps (40 cycles) | -1.076 ps (40) | 0.241 ps (40 + 96) |
| Fallback +-20 ps transistor pair: removed over ten cycles / model | 0.781 / 0.775 | 0.684 / 0.663 | 0.970 / 0.851 |
| Injection settled error, gap to fallback, vctrl rate (runs) | -0.333 ps, -0.022 ps, 0.012 uV (40) | -0.965 ps, 0.111 ps, 0.147 uV (40) | 0.188 ps, -0.053 ps, -0.019 uV (40 + 40) |
| Injection +20 ps step against the spur run: removed / model, first-cycle shrink | 1.008 / 1.016, 0.394 | 1.024 / 1.016, 0.383 | 1.010 / 1.012, 0.409 |
| First-cycle shrink in fallback | 0.000 | 0.001 | 0.101 |
| Spur run: D in the two halves, spur | 3.80 / 3.58 ps, -30.8 dBc | 1.48 / 1.38 ps, -39.1 dBc | 2.97 / 2.89 ps, -32.7 dBc |
| Power, last 16 cycles | 3.87 mW | 2.47 mW | 6.11 mW |
| locked_fallback, locked_injection | 1, 1 | 1, 1 | 1, 1 |
| Bench CPU (faster build, loaded), wall | 661 s, 350 s | 664 s, 354 s | 1072 s, 390 s |

What the rebuilt bench showed:

- The injection runs of runs 1 to 6 were not settled. With the settled rule the injection error sits
  within 0.3 ps of the fallback's at every corner (it was 1.2 to 3.3 ps away before), and the spur moved
  from -35.2, -44.1 and -35.1 dBc to -30.8, -39.1 and -32.7 dBc. The margin at tt is 0.8 dB.
- The pull-in from the mid preset takes 99 to 257 cycles into the enable window, and the fallback's slow
  mode needs hundreds of cycles more (doc/failures.rst, acquisition from the mid preset).
- The transistor ring's floating bank nodes slow it by 0.35% until about 15 ns at ff and -20 C. With the
  core's frequency taken over 3 to 5.8 ns, the ff transistor runs drifted 5 ps a cycle from the phase
  model's settled state, a fallback step run counted 23 in one cycle, and the injection probe read beta
  0.80 instead of 0.41. The core's own runs and every transistor run now start after 15 ns.
- A slow injection mode of about 240 cycles was fitted at tt from a 64-cycle run with injection enabled
  at the lock point (an earlier build of this bench, same date); at ss the same run gave about 1000.

A later commit of the same day ("Loop bench: the pull-in run stops once a monitor of the detector error
falls under about 10 ps") stops the pull-in run early. Run at all three corners with the faster build
(side by side), it gave the same figures as above to every digit printed, with pull-in runs of 223, 297
(not stopped) and 130 detector edges, bench CPU of 601, 660 and 826 s and wall times of 242, 292 and
388 s.


On the transistors the spur runs do not sit at the phase model's settled error. The detector error of the
spur run (no step) in the fresh-clone CI of 2026-12-21 at 21:04 went from -1.92 to 3.94 ps within six
cycles at tt and then fell to 3.73 ps by cycle 18 (ss: -2.16 to 0.49, then 0.44; ff: -1.44 to 2.63, then
2.46), against fallback errors of -0.31, -1.08 and 0.24 ps. The transistors' injection-locked error thus
differs from the model's by 1.4 to 4.1 ps at the settled vctrl, and their own slow mode is still moving in
the spur window, so D (3.7, 1.4 and 2.9 ps) may move once it settles. This is case 36 of the design review
and stood in `signoff/pending` (spur_transistor_state) until run 8.

The bench now places the transistor step and spur runs itself (commit "Loop bench: transistor checks
of the injection-locked error place the spur run"). A first transistor run of eight cycles from the
model's settled state gives the transistors' injection-locked error (mean of its last three cycles), a
second one with vctrl moved by the held runs' slope for its gap to the fallback error gives a secant,
and the step and spur runs start there. Run at all three corners with the faster build, side by side
(2026-12-21, from 22:09):

| Figure | tt | ss | ff |
|---|---|---|---|
| Transistor check errors, first / second (fallback error) | 3.92 / 0.03 ps (-0.31) | 0.16 / -1.22 ps (-1.08) | 2.59 / -0.54 ps (0.24) |
| Spur run's error less the fallback's | -0.11 ps | 0.14 ps | 0.76 ps |
| Spur run: D in the two halves, spur | 1.69 / 1.63 ps, -37.8 dBc | 1.09 / 1.05 ps, -41.7 dBc | 2.30 / 2.21 ps, -35.1 dBc |
| Power | 3.87 mW | 2.47 mW | 6.11 mW |
| locked_fallback, locked_injection | 1, 1 | 1, 1 | 1, 1 |
| Bench CPU (faster build, loaded), wall | 720 s, 330 s | 789 s, 343 s | 977 s, 507 s |

Two checks side by side 0.5 mV either side of the model's state were tried too, to save wall time; they
left -0.54 and 1.00 ps at tt and ss, so the checks stay one after the other.

## Run 8: the same checks at a smaller CPU cost

The bench of run 7 took 3667, 3993 and 4757 CPU s at tt, ss and ff in the fresh-clone CI of 2026-12-21
at 22:26, against 1500 s a corner. Its pull-in, its fallback settling run and every fit or held run of
the phase model ran at the transistor decks' step limit, its transistor runs waited 15 ns for the ring
to stop slowing, every transistor start had its own 24 ns timing run, and its checks, settling runs and
spur run ran one after the other. The changes, each in the bench's comments and in doc/failures.rst:

- The core decks start their static inputs at their levels. The slowing after power-up was the band
  bits charging their switches' gates through 10 kOhm, not the bank's floating nodes, so the transistor
  runs and the core's frequency runs start at 3.3 and 4 ns again.
- The fallback settling run and the model's fallback step runs take the oscillator core. At tt, from
  the law's lock point over 40 cycles (2026-12-22, faster build, loaded machine): settled error +0.012 ps
  and vctrl 0.363382 V on the oscillator core, -0.129 ps and 0.363381 V on the phase model at 3.3 ps, a
  gap of 0.14 ps and 1 uV, in 22183 against 51555 time points and 108 against 167 CPU s.
- The pull-in runs the phase model at 4 ps (3.3 ps at ff), and its monitor stops it under 20 ps instead
  of 10 ps. In this run and in the fresh-clone CIs below its reference path was also shortened to the
  deck's driver; that was dropped afterwards, since it put an ideal connection in place of ref_buffer
  and ref_delay (doc/failures.rst, third attempt).
- The transistor timing runs once, at the lock point; the first fit pass runs beside the probe, the
  checks beside the model's fits and settling run, and the fallback step runs as soon as the fallback
  has settled. Fit passes stop at three.

Run at all three corners side by side with the faster build (`signoff sim`, 2026-12-22 from 01:55), with
the first check at the law's lock point itself:

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, lock point, mid preset below the target | 12, 0.3634 V, 4.32% | 7, 0.3484 V, 4.18% | 16, 0.3735 V, 3.89% |
| Pull-in into the enable window, run length | cycle 176, 196 cycles | cycle 262, 285 cycles | cycle 100, 116 cycles |
| Fallback settled error | -0.084 ps | -1.349 ps | -0.103 ps |
| Injection settled error (gap to the fallback) | -0.000 ps (0.084) | -1.586 ps (-0.237) | -0.096 ps (0.007) |
| Fallback pair removed, transistors / model | 0.770 / 0.756 | 0.661 / 0.655 | 0.845 / 0.844 |
| Injection step removed, transistors / model | 1.015 / 1.021 | 1.022 / 1.021 | 1.011 / 1.012 |
| Probe beta, first-cycle shrink | 0.386, 0.395 | 0.349, 0.369 | 0.370, 0.384 |
| Transistor checks, first / second | -5.78 / 0.93 ps | -5.91 / 0.18 ps | -5.00 / -0.69 ps |
| Spur run's error less the fallback's | 0.29 ps | 0.42 ps | 0.95 ps |
| Spur run: D in the two halves, spur | 1.96 / 1.87 ps, -36.5 dBc | 1.12 / 1.06 ps, -41.5 dBc | 2.29 / 2.17 ps, -35.2 dBc |
| Power | 3.87 mW | 2.47 mW | 6.11 mW |
| locked_fallback, locked_injection | 1, 1 | 1, 1 | 1, 1 |
| Bench CPU (faster build, heavily loaded), wall | 2420 s, 1127 s | 2622 s, 1252 s | 3326 s, 1487 s |

The CPU and wall figures are of a machine with 12 to 18 processes on its 8 cores, and are not comparable
with the earlier runs' faster-build figures. The first check at the lock point starts 5 to 6 ps from the
fallback error, and the secant then left the spur run 0.29 to 0.95 ps from it, against -0.11, 0.14 and
0.75 ps in run 7, so the first check now starts where the probe's error, moved by the law's slope over
the probe's beta, meets the fallback error (0.362874 V at tt from this run's probe, against 0.362809 V
from the secant).

The fresh-clone CI of 2026-12-22 at 02:21 (stock ngspice, `runs/ci.md`) ran the bench with that first
check: the spur run then sat 0.03, 0.19 and -1.17 ps from the fallback error. At ff the ring's start
still moved vctrl by about 1 mV over the first nanoseconds (doc/failures.rst, the ring's start moved
vctrl), so the core decks now hold the filter through the start, and the fallback settling run is 64
cycles long (at ss 40 cycles never settled and a second run of 96 followed). The fresh-clone CI of
2026-12-22 at 03:34 (stock ngspice, commit "Loop bench: filter held through the ring's start, ..."):

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, lock point, mid preset below the target | 12, 0.3634 V, 4.33% | 7, 0.3484 V, 4.18% | 16, 0.3734 V, 3.89% |
| Pull-in into the enable window, run length | cycle 176, 196 cycles | cycle 262, 285 cycles | cycle 100, 116 cycles |
| Fallback settled error (oscillator core, 64 cycles) | -0.081 ps | -1.356 ps | -0.051 ps |
| Injection settled error (gap to the fallback) | -0.041 ps (0.040) | -1.258 ps (0.098) | -0.212 ps (-0.160) |
| Fallback pair removed, transistors / oscillator core | 0.769 / 0.758 | 0.661 / 0.654 | 0.849 / 0.843 |
| Injection step removed, transistors / phase model | 1.016 / 1.019 | 1.023 / 1.018 | 1.102 / 1.010 |
| Probe beta, first-cycle shrink | 0.374, 0.394 | 0.340, 0.369 | 0.370, 0.429 |
| Transistor checks, first / second | -0.34 / -0.09 ps | -1.25 / -1.39 ps | 0.92 / 0.08 ps |
| Spur run's error less the fallback's | -0.08 ps | -0.11 ps | -0.02 ps |
| Spur run: D in the two halves, spur | 1.78 / 1.71 ps, -37.3 dBc | 0.97 / 0.89 ps, -42.9 dBc | 1.77 / 1.75 ps, -37.1 dBc |
| Power | 3.87 mW | 2.47 mW | 6.11 mW |
| locked_fallback, locked_injection | 1, 1 | 1, 1 | 1, 1 |
| Bench CPU (stock build, loaded), wall | 2841 s, 1395 s | 2991 s, 1366 s | 3282 s, 1618 s |

Every spur run now sits within 0.3 ps of the fallback error, so its slow mode is settled in the spur
window at every corner (design review, case 36). The bench still takes about twice its CPU budget a
corner (`runs/ci.md`).

In the fresh-clone CI of 2026-12-22 at 04:59 the pull-in ran with the whole reference path again (its
shortened form put an ideal connection between the IP's blocks): the window was reached by cycle 173,
258 and 100 and the run lasted 196, 286 and 116 cycles; every other figure above was the same.

## Run 9: the reference path on the cp_bias rail, with the detector window

The reference path of the cp_bias rail is back, the detector error takes reference edges only from each
run's pump window (the replica's start-up pulse on ref_pfd is no longer the first edge), and the blocks
carry the phase-lock flag, the kick on a capacitor and the preset on vc1. A first loop bench at ss on the
reference path alone (`FARM_NGSPICE=1 signoff sim signoff/ashvel.toml loop --corner ss`, 2026-12-22,
commit "Measurement: detector edges from the pump's window ...") locked in both modes with probe beta
0.348, fallback error -1.30 ps, spur -38.91 dBc and D 1.49 / 1.43 ps. The fresh-clone CI of 2026-12-22 at
22:27 (stock ngspice, `runs/ci.md`, sixth run):

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, lock point, mid preset below the target | 12, 0.3630 V, 4.29% | 7, 0.3479 V, 4.13% | 16, 0.3732 V, 3.86% |
| Pull-in into the enable window, run length | cycle 174, 196 cycles | cycle 260, 289 cycles | cycle 100, 116 cycles |
| Fallback settled error (oscillator core, 64 cycles) | 0.484 ps | 0.295 ps | 0.336 ps |
| Injection settled error (gap to the fallback) | 0.748 ps (0.264) | 0.050 ps (-0.245) | 0.596 ps (0.260) |
| Fallback pair removed, transistors / oscillator core | 0.761 / 0.759 | 0.666 / 0.655 | 0.957 / 0.843 |
| Injection step removed, transistors / phase model | 1.017 / 1.025 | 1.019 / 1.016 | 1.073 / 1.011 |
| Probe beta, first-cycle shrink | 0.383, 0.351 | 0.351, 0.378 | 0.405, 0.351 |
| Transistor checks, first / second | 0.05 / 0.42 ps | -0.21 / 0.25 ps | -0.99 / 0.17 ps |
| Spur run's error less the fallback's | -0.07 ps | -0.11 ps | 0.68 ps |
| Spur run: D in the two halves, spur | 2.09 / 2.01 ps, -35.88 dBc | 2.05 / 1.97 ps, -36.06 dBc | 2.50 / 2.39 ps, -34.32 dBc |
| Power | 3.86 mW | 2.47 mW | 6.10 mW |
| locked_fallback, locked_injection | 1, 1 | 1, 1 | 1, 1 |
| Bench CPU (stock build), wall | 3647 s, about 1740 s | 3738 s, about 2080 s | 4284 s, about 2020 s |

The fallback errors moved by +0.4 to +1.6 ps against run 8, with the flag's taps on the detector and
the preset's switches on vc1, and the spur by +1.4 to +6.9 dB with D near 2 ps at every corner. At ff the
spur run sits 0.68 ps from the fallback error (pending, ``spur_transistor_state``), and the probe's beta,
read from 30 ps late on the injector's strong side, is 0.405 against the injector bench's 0.382 at the
lock point.

An earlier CI of the same branch with the pump sources at l640 (fifth run) showed that a pump which
moves vctrl at its enable throws off these placements (doc/failures.rst).


## Run 10: the pump of run 6 and the second flag design (2026-12-23)

The pump of `runs/pump_bench.md` run 6 (sources at 16 fins and l640, the pbias diode at four units,
a stronger dump follower) and the second design of the phase-lock flag (taps on up and dn, a starved
ramp on a new flagbias leg of cp_bias) were merged and run through the loop bench at ss and ff
(`FARM_NGSPICE=1 signoff sim signoff/ashvel.toml loop --corner C`, from 03:02, commit "Ring frequency
runs repeat once at 0.9 of the step limit ...", beside one pump bench and the flag's third design runs).
The third flag design, which differs in device widths of the flag alone, landed after these runs and
is in the fresh-clone CI (`runs/ci.md`).

| Figure | ss | ff |
|---|---|---|
| Band, lock point, mid preset below the target | 7, 0.3479 V, 4.13% | 16, 0.3732 V, 3.86% |
| Pull-in into the enable window, run length | cycle 260, 289 cycles | cycle 100, 116 cycles |
| Fallback settled error | 0.188 ps | 0.251 ps |
| Transistor checks, first / second | -0.37 / 0.11 ps | -0.93 / 0.15 ps |
| Fallback pair removed, transistors / oscillator core | 0.680 / 0.668 | 0.855 / 0.844 |
| Injection step removed, transistors / phase model | 1.020 / 1.012 | 1.013 / 1.014 |
| Probe beta, first-cycle shrink | 0.354, 0.379 | 0.406, 0.320 |
| Spur run's error less the fallback's | -0.04 ps | -0.10 ps |
| Spur run: D in the two halves, spur | 2.02 / 1.96 ps, -36.14 dBc | 2.05 / 1.95 ps, -36.04 dBc |
| Power | 2.48 mW | 6.13 mW |
| locked_fallback, locked_injection | 1, 1 | 1, 1 |
| Bench CPU (faster build, shared machine) | 4177 s | 5209 s |

- Every row of the bench is met at both corners. The pump's enable no longer moves vctrl (run 6), and
  the transistor checks land within 0.6 ps of the fallback error at ss.
- At ff the spur run now sits 0.10 ps from the fallback error, against 0.68 ps in run 9, so the
  injection state is settled at every corner run.
- The probe still reads beta 0.406 at ff, over 0.4.
- A first pair of these runs also carried a retimer with a clock inverter on n2. At ff its band search
  stopped with a time step too small, and at ss its fallback loop settled at -4.83 ps with a probe beta
  of 0.403. That retimer is not in the design (`runs/path_mismatch.md`).
- Every ring run of the band search at ff with that retimer stopped once, and the loop bench's ring
  frequency runs now repeat once at 0.9 of their step limit, as its core runs do.

## Run 11: ff after the first fresh-clone CI of 2026-12-23

In that CI the loop bench at ff stopped in its run from the presets (`runs/ci.md`). The bench was run
alone at ff on the commit that gives a core run a third try at 0.8 of its step limit ("Pump bench
repeats a stopped charge run ...", `FARM_NGSPICE=1 signoff sim signoff/ashvel.toml loop --corner ff`,
2026-12-23 from 04:36, beside the pump bench at ff). The run from the presets stopped at its first two
limits and ran at 0.8. The fallback step run, the injection model's base run and the preset timing run
stopped once each and ran at 0.9. The design is that of the CI (pump of run 6, third flag design).

| Figure | ff |
|---|---|
| Band, lock point, mid preset below the target | 16, 0.3732 V, 3.86% |
| Pull-in into the enable window, run length | cycle 100, 116 cycles |
| Fallback settled error | 0.301 ps |
| Transistor checks, first / second | -0.06 / 0.25 ps |
| Fallback pair removed, transistors / oscillator core | 0.955 / 0.844 |
| Injection step removed, transistors / phase model | 1.013 / 1.016 |
| Probe beta, first-cycle shrink | 0.406, 0.323 |
| Spur run's error less the fallback's | -0.06 ps |
| Spur run: D in the two halves, spur | 2.15 / 2.09 ps, -35.57 dBc |
| Power | 6.13 mW |
| locked_fallback, locked_injection | 1, 1 |
| Bench CPU (faster build, shared machine) | 5029 s |

Every row of the bench is met at ff. With the CI's tt and ss runs the spur run now sits within 0.08 ps
of the fallback error at every corner, so spur_transistor_state left the pending list. The probe's
beta is still 0.406 at ff.
