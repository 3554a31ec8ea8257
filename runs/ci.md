# CI runs

| Date | Commit | Where | Wall time | CPU (user) | Verdict |
|---|---|---|---|---|---|
| 2026-12-21 | "Loop bench at ss with the l320 pump sources: both modes lock, spur -44.1 dBc" | fresh clone, `bash .ci/run`, empty HOME, 8 cores shared with the pump bench at ff and the pump crossings | 130 min 0 s | not summed | SIGNOFF FAIL: static_phase_error gave no value at ff (a pump bench seed not settled, since fixed in the bench); every other failing item was on the pending list; faults 1 of 1 passed |
| 2026-12-21 | "Sign-off configuration: time-outs of the loop and pump benches for a loaded two-core machine" | fresh clone, `bash .ci/run`, empty HOME, 8 cores shared with the crossing runs for its first 67 minutes | more than 113 min (cut off at 08:59) | not summed | none: the session ended during the fault checks, after signoff had printed "FAIL spec, 9 of 25 items passed, 6722 s" |
| 2026-12-20 | "Loop bench: take the reference path delay after the biases settle; ring and swap records" | fresh clone, `bash .ci/run`, empty HOME, 8 cores | 51 min 24 s | 140 min | SIGNOFF FAIL: lock_typical_injection measured 0 at tt; every other failing item was on the pending list |

In that run 4 of 25 items passed (range_low, range_high, power, lock_typical_fallback) and the
measurement tests gave 56 passed, 0 failed. The loop bench's legs at tt took 2431 s (fallback) and
1905 s (injection) of CPU. The injection leg failed the lock rule because the pump started before its
replica loop had settled from power-up (runs/loop_tt.md). The bench was then changed to start the pump
and its bias from their operating point; that change was run at tt alone (`signoff sim`), not through
a second whole CI run, and its result is in runs/loop_tt.md.

A second fresh-clone `bash .ci/run` was started at 19:47 on commit "Loop bench: start the pump and its
bias from their operating point; both legs lock at tt". It takes about 52 minutes and could not end
before this session's time ran out, so its verdict was not read. The last commit after it only moves
the start-time arithmetic into the timing probe; a probe run at tt gave the same reference delay
(7.894505 ns) and pump enable time (6.522012 ns) as the verified loop run.

## 2026-12-21

`d=$(mktemp -d) && git clone -q . "$d" && cd "$d" && HOME=$(mktemp -d) bash .ci/run`, started at 07:06 on
8 cores that the crossing runs and the end of the loop pre-run at tt shared until about 08:13. signoff
ran every bench at every corner side by side, so the CPU figures below, which each bench prints for
itself (user plus system of its shells and ngspice runs), are those of a loaded machine.

| Bench | tt | ss | ff |
|---|---|---|---|
| ring (per temperature end, -20 / 105 C) | 364 / 456 s | 398 / 315 s | 432 / 360 s |
| loop | 6212 s | 5996 s | 8168 s |
| pump | 2688 s | 2549 s | 3202 s |
| buffer | not run (ss only) | 402 s | not run |

The ring bench runs over the 4 CPU minutes asked for it, and the loop and pump benches alone take about
480 CPU minutes, against the budget of well under 200: the CI budget stands in `signoff/pending`
(ci_budget). The loop bench's fallback settling run of 200 cycles took about 1800 CPU s at each corner,
and its spur run of 36 transistor cycles about 900 s.

Figures of the run: see `runs/loop_corners.md` (loop), `runs/pump_bench.md` (pump: 9.02, 11.05 and
8.05 ps at tt, ss and ff) and `runs/buffer_bench.md` (duty 47.59% and 51.36% at ss).

The spec step failed on lock_fallback at ff and on the items of `signoff/pending`. At ff the fallback
settling run settled at 0.23 ps, but the run with the -20 ps step counted 23 output edges in one
reference cycle: the output edge nearest the reference edge moved from -5.6 to +16.5 ps across it, and
the bench's count windows opened on the reference edges (doc/failures.rst). With the count windows
moved to midway between output edges, `ashvel_measure step` on the CI's own two ff waveforms gives 24
in every cycle of both runs, the same correction (40.0 to 8.1 ps) and step_ok 1; the tt and ss runs
read the same as before. The fault checks had not printed when the session ended, so their result was
not read.

## 2026-12-21, second run

`d=$(mktemp -d) && git clone -q . "$d" && cd "$d" && HOME=$(mktemp -d) bash .ci/run`, started at 12:53
on commit "Loop bench at ss with the l320 pump sources: both modes lock, spur -44.1 dBc", ended at 15:03
(130 min). The pump crossings and, from 14:16, the pump bench at ff shared the 8 cores with it.

signoff's last line: `SIGNOFF FAIL ashvel (not signed off): 1 passed; failed: spec`. The spec step
passed 10 of 25 items in 7376 s and ended in ERROR on one item outside the pending list:
static_phase_error gave no value at ff, because the pump bench failed there on seed 8, which had not
settled after its probe and two runs of 36 cycles (halves -1.13 and -0.63 ps). The bench now gives such
a seed a third run of 72 cycles, and the pump bench at ff alone, rerun on that change the same
afternoon, gave 4.84 ps with every seed settled (`runs/pump_bench.md`, run 3). A whole CI run on that
change was not made, because it would not have ended within the session. Every other failing item
stands in `signoff/pending`. The faults step passed 1 of 1 (the buffer's output pmos fault caught) in
286 s.

| Bench | tt | ss | ff |
|---|---|---|---|
| ring (per temperature end, -20 / 105 C) | 498 / 442 s | 444 / 384 s | 532 / 468 s |
| loop | 7040 s | 6586 s | 9586 s |
| pump | 2838 s | 2687 s | 3616 s (failed) |
| buffer | not run (ss only) | 462 s | not run |

Figures of the run:

- Loop: locked_fallback and locked_injection 1 at tt, ss and ff. Fallback settled at 0.47, -0.63 and
  0.22 ps, injection at 1.70, -3.04 and 3.55 ps; first-cycle shrink with injection 0.414, 0.353 and
  0.360; spur -35.2, -44.1 and -35.1 dBc (D 2.25, 0.84 and 2.25 ps); power 3.71, 2.47 and 5.88 mW.
- Pump: static_phase_error 5.73 ps at tt and 7.76 ps at ss; no value at ff (see above).
- Buffer at ss: duty 47.59% and 51.36%.
- Ring: low end worst 3.4975 GHz (ff, -20 C), high end worst 8.2145 GHz (tt, 105 C).

The loop and pump benches took about 680 CPU minutes, far over the budget of well under 200, and the
whole run took 130 minutes on 8 cores against about 30: ci_budget stays in `signoff/pending`.

## 2026-12-21, third run

`d=$(mktemp -d) && git clone -q . "$d" && cd "$d" && bash .ci/run`, started at 15:11 on commit
"Cycle counts take the output period from periods() and place the windows in one step; pump bench seed loop keeps its cycle count local", which holds the pump bench's third seed run. A whole run takes about 130 minutes here, so it
could not end before this session did, and its verdict was not read.

## 2026-12-21, fourth run

`d=$(mktemp -d) && git clone -q . "$d" && cd "$d" && HOME=$(mktemp -d) FARM_NGSPICE=0 bash .ci/run`, started
at 21:04 on commit "Loop bench: second injection run moved by the held runs' slope; records and pending
rows of the rebuilt bench", on 8 cores with nothing else running (the stock ngspice, checked on the
running processes). It ended at 21:43 after 2320 s (38.7 minutes) with
`SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`: the spec step passed 11 of 25 items in
2172 s, every failing item on the pending list, and the faults step passed 1 of 1 (the buffer's output
pmos fault caught) in 87 s. The measurement tests gave 108 passed, 0 failed.

signoff ran every bench at every corner side by side, up to 15 ngspice processes on the 8 cores, so the
CPU figures, which each bench prints for itself (user plus system of its shells and ngspice runs), are
those of a loaded machine. Wall times are from the first to the last file of each run's folder.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 119 / 101 s | 161 / 133 s | 240 s a run |
| ring | ss -20 / 105 C | 104 / 91 s | 132 / 117 s | 240 s a run |
| ring | ff -20 / 105 C | 127 / 112 s | 187 / 151 s | 240 s a run |
| loop | tt | 3332 s | 1663 s | 1500 s, 900 s wall |
| loop | ss | 3322 s | 1665 s | 1500 s, 900 s wall |
| loop | ff | 4742 s | 2171 s | 1500 s, 900 s wall |
| pump | tt / ss / ff | 438 / 392 / 536 s | 361 / 327 / 401 s | 480 s |
| buffer | ss | 150 s | 215 s | 480 s |
| fault (buffer at ss) | ss | 142 s | 86 s | 300 s |
| whole `bash .ci/run` | | about 13,700 s (228 min) | 2320 s | 190 min, 40 min wall |

The whole run met its 40 minutes on 8 cores (62 minutes in the first fresh-clone run of the day), but
not its 190 CPU minutes, and the loop bench took 55 to 79 CPU minutes a corner against 25 and 28 to 36
minutes of wall time against 15: its pull-in from the mid preset alone is 282 to 303 cycles of the
phase model at 3.3 ps, and its transistor runs start after 15 ns. ci_budget stays in `signoff/pending`.

Figures of the run, the same to the digits printed as the runs of `runs/loop_corners.md` run 7 and
`runs/pump_bench.md` run 4:

- Loop: locked_fallback and locked_injection 1 at tt, ss and ff; spur -30.82, -39.08 and -32.74 dBc;
  power 3.87 mW at tt; probe beta 0.374, 0.351 and 0.410.
- Pump: static_phase_error 5.86, 7.78 and 4.94 ps.
- Buffer at ss: duty 47.59% and 51.36%. Ring: low end worst 3.4976 GHz (ff, -20 C), high end worst
  8.2113 GHz (tt, 105 C).

## 2026-12-21, fifth run

A fresh-clone run of commit "Loop bench: the pull-in run stops once a monitor ..." was started at 21:55
and stopped by hand a minute later, before signoff had run a bench, to add the transistor checks of the
injection-locked error (design review case 36).

`d=$(mktemp -d) && git clone -q . "$d" && cd "$d" && HOME=$(mktemp -d) FARM_NGSPICE=0 bash .ci/run`, started
at 22:26 on commit "Loop bench: transistor checks of the injection-locked error place the spur run; lock
plot with the pull-in; records", on 8 cores with nothing else running. It ended at 23:15 after 2940 s
(49.0 minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`: the spec step passed 11
of 25 items in 2755 s with every failing item on the pending list, and the faults step passed 1 of 1 (the
buffer's output pmos fault caught) in 103 s. The measurement tests gave 108 passed, 0 failed.

As in the fourth run, every bench ran at every corner side by side, so the CPU figures are those of a
loaded machine.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 112 / 96 s | 144 / 130 s | 240 s a run |
| ring | ss -20 / 105 C | 101 / 85 s | 123 / 115 s | 240 s a run |
| ring | ff -20 / 105 C | 118 / 108 s | 158 / 136 s | 240 s a run |
| loop | tt | 3667 s | 1878 s | 1500 s, 900 s wall |
| loop | ss | 3993 s | 1912 s | 1500 s, 900 s wall |
| loop | ff | 4757 s | 2640 s | 1500 s, 900 s wall |
| pump | tt / ss / ff | 464 / 421 / 555 s | 369 / 350 / 418 s | 480 s |
| buffer | ss | 168 s | 250 s | 480 s |
| fault (buffer at ss) | ss | 166 s | 103 s | 300 s |
| whole `bash .ci/run` | | about 14,800 s (247 min) | 2940 s | 190 min, 40 min wall |

The ring, buffer and fault benches are within their budgets, the pump bench is within it at tt and ss
only, and the loop bench and the whole run are not: ci_budget stays in `signoff/pending`. Against the
fourth run, the pull-in monitor saved the loop's pull-in cycles at tt and ff, and the two transistor
checks added about ten transistor cycles to each corner's longest chain, so ff, which also needs a
second fallback and a second injection settling run, now sets the whole run's length.

Figures of the run:

- Loop: locked_fallback and locked_injection 1 at tt, ss and ff. Pull-in into the enable window by cycle
  174, 257 and 99 (runs of 223, 297 and 130 cycles). Settled errors, fallback / injection: -0.311 /
  -0.333, -1.076 / -0.965 and 0.241 / 0.188 ps. Transistor checks of the injection-locked error, first /
  second: 3.92 / 0.03, 0.16 / -1.22 and 2.62 / -0.57 ps; the spur run's error sits -0.11, 0.14 and 0.75 ps
  from the fallback error. Spur -37.78, -41.67 and -35.07 dBc (D 1.69 / 1.63, 1.09 / 1.05 and 2.30 / 2.21
  ps); power 3.87 mW at tt; probe beta 0.374, 0.351 and 0.410.
- Pump: static_phase_error 5.86, 7.78 and 4.94 ps.
- Buffer at ss: duty 47.59% and 51.36%. Ring: low end worst 3.4976 GHz (ff, -20 C), high end worst
  8.2113 GHz (tt, 105 C).

## 2026-12-22

`d=$(mktemp -d) && git clone -q . "$d" && cd "$d" && HOME=$(mktemp -d) FARM_NGSPICE=0 bash .ci/run`, started
at 02:21 on commit "Loop bench within a smaller CPU budget: fallback runs on an oscillator core, static
inputs started at their levels so transistor runs start at 3.3 ns, one transistor timing run, checks
beside the model runs, placement arithmetic in the measurement tool", on 8 cores with nothing else
running. It ended at 02:55 after 1978 s (33.0 minutes) with
`SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`: the spec step passed 11 of 25 items in
1802 s with every failing item on the pending list, and the faults step passed 1 of 1 (the buffer's
output pmos fault caught) in 102 s. The measurement tests gave 123 passed, 0 failed.

As before, every bench ran at every corner side by side (up to 18 processes on the 8 cores), so the CPU
figures are those of a loaded machine.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 125 / 111 s | 167 / 151 s | 240 s a run |
| ring | ss -20 / 105 C | 114 / 95 s | 162 / 119 s | 240 s a run |
| ring | ff -20 / 105 C | 131 / 112 s | 201 / 134 s | 240 s a run |
| loop | tt | 2859 s | 1367 s | 1500 s, 900 s wall |
| loop | ss | 3087 s | 1510 s | 1500 s, 900 s wall |
| loop | ff | 3728 s | 1683 s | 1500 s, 900 s wall |
| pump | tt / ss / ff | 535 / 483 / 638 s | 459 / 436 / 518 s | 480 s |
| buffer | ss | 184 s | 272 s | 480 s |
| fault (buffer at ss) | ss | 165 s | 102 s | 300 s |
| whole `bash .ci/run` | | about 12,400 s (206 min) | 1978 s | 190 min, 40 min wall |

The whole run met its 40 minutes on 8 cores, with 7 minutes to spare, and took 8% more than its 190
CPU minutes. The loop bench took 22 to 23% less CPU at every corner than in the fifth run of 2026-12-21, but still 48 to 62 CPU minutes a corner against 25, and 23 to 28 minutes of wall time against
15. At tt its runs took 518 s for the pull-in (196 cycles of the phase model), 1172 s for the transistor
runs (probe, two checks, the fallback pair, the injection step and the spur run, 14 to 15 s a reference
cycle), 468 s for the fitted injection model (three fit passes, the held run, the settling run and its
step pair), 204 s for the oscillator core's settling run and step pair, and about 500 s for the ring and
core runs of the band search and the law, the timing run and the operating points. At ff five transistor
runs stopped once with a time step too small at the reference driver and were repeated at 0.9 of the
step limit, which cost about 800 CPU s. ci_budget stays in `signoff/pending`.

Figures of the run:

- Loop: locked_fallback and locked_injection 1 at tt, ss and ff. Pull-in into the enable window by cycle
  176, 262 and 100 (runs of 196, 285 and 116 cycles). Settled errors, fallback / injection: -0.084 /
  -0.000, -1.349 / -1.586 and -0.103 / -0.096 ps. Transistor checks, first / second: -0.32 / -0.084,
  -1.32 / -1.35 and 1.20 / 0.19 ps; the spur run's error sits 0.03, 0.19 and -1.17 ps from the fallback
  error. Spur -36.97, -42.09 and -39.12 dBc (D 1.86 / 1.77, 1.04 / 1.01 and 1.45 / 1.39 ps); power 3.87
  mW at tt; probe beta 0.386, 0.349 and 0.370.
- Pump: static_phase_error 5.86, 7.78 and 4.94 ps.
- Buffer at ss: duty 47.59% and 51.36%. Ring: low end worst 3.4976 GHz, high end worst 8.2113 GHz.

## 2026-12-22, second run

`d=$(mktemp -d) && git clone -q . "$d" && cd "$d" && HOME=$(mktemp -d) FARM_NGSPICE=0 bash .ci/run`, started
at 03:34 on commit "Loop bench: filter held through the ring's start, guard corners for power-up and the
oscillator's free-running edges, a 64-cycle fallback settling run, a first fit pass near where the passes
end; records of the fresh-clone CI of 02:21", on 8 cores with nothing else running. It ended at 04:06
after 1911 s (31.9 minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`: the spec
step passed 11 of 25 items in 1734 s with every failing item on the pending list, and the faults step
passed 1 of 1 (the buffer's output pmos fault caught) in 109 s. The measurement tests gave 123 passed,
0 failed. The commit after it only merges the bench's two stand-in core writers into one; the decks
they write were compared line by line with the run's own and differ only in the folder they name.

Every bench ran at every corner side by side, so the CPU figures are those of a loaded machine.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 126 / 111 s | 168 / 137 s | 240 s a run |
| ring | ss -20 / 105 C | 116 / 101 s | 145 / 116 s | 240 s a run |
| ring | ff -20 / 105 C | 134 / 121 s | 188 / 163 s | 240 s a run |
| loop | tt | 2841 s | 1395 s | 1500 s, 900 s wall |
| loop | ss | 2991 s | 1366 s | 1500 s, 900 s wall |
| loop | ff | 3282 s | 1618 s | 1500 s, 900 s wall |
| pump | tt / ss / ff | 517 / 471 / 622 s | 424 / 390 / 520 s | 480 s |
| buffer | ss | 181 s | 265 s | 480 s |
| fault (buffer at ss) | ss | 171 s | 109 s | 300 s |
| whole `bash .ci/run` | | about 11,800 s (196 min) | 1911 s | 190 min, 40 min wall |

The whole run met its 40 minutes on 8 cores and took 3% more than its 190 CPU minutes. The loop bench
took 47 to 55 CPU minutes a corner against 25, and 23 to 27 minutes of wall time against 15, so
ci_budget stays in `signoff/pending`. At ff four transistor runs and the transistor timing run stopped once
with a time step too small and were repeated at 0.9 of the step limit. Where the loop's CPU went at tt:
502 s for the pull-in (196 cycles of the phase model), 1128 s for the transistor runs (probe, two
checks, the fallback pair, the injection step and the spur run), 438 s for the fitted injection model
(three fit passes, the held run, the settling run and its step pair), 274 s for the oscillator core's
64-cycle settling run and step pair, and about 500 s for the band search and law, the timing run and
the operating points.

Figures of the run:

- Loop: locked_fallback and locked_injection 1 at tt, ss and ff. Pull-in into the enable window by cycle
  176, 262 and 100 (runs of 196, 285 and 116 cycles). Settled errors, fallback / injection: -0.081 /
  -0.041, -1.356 / -1.258 and -0.051 / -0.212 ps. Transistor checks, first / second: -0.34 / -0.09,
  -1.25 / -1.39 and 0.92 / 0.08 ps; the spur run's error sits -0.08, -0.11 and -0.02 ps from the
  fallback error. Spur -37.32, -42.92 and -37.12 dBc (D 1.78 / 1.71, 0.97 / 0.89 and 1.77 / 1.75 ps);
  power 3.87 mW at tt; probe beta 0.374, 0.340 and 0.370.
- Pump: static_phase_error 5.86, 7.78 and 4.94 ps.
- Buffer at ss: duty 47.59% and 51.36%. Ring: low end worst 3.4976 GHz, high end worst 8.2113 GHz.

## 2026-12-22, third run

The same command, started at 04:07 on commit "Loop bench: one writer for the stand-in cores; records of
the fresh-clone CI of 03:34, plots from it, pending rows of the budget, the phase model's step and the
bench's form", on 8 cores with nothing else running. It ended at 04:36 after 1702 s (28.4 minutes) with
`SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`: the spec step passed 11 of 25 items in
1532 s with every failing item on the pending list, and the faults step passed 1 of 1 in 97 s. The
measurement tests gave 123 passed, 0 failed. Every figure of the report and every figure the loop bench
printed is the same to the digits printed as in the second run, and the same five runs at ff stopped once
and ran again.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 111 / 97 s | 149 / 122 s | 240 s a run |
| ring | ss -20 / 105 C | 102 / 84 s | 136 / 99 s | 240 s a run |
| ring | ff -20 / 105 C | 120 / 104 s | 173 / 145 s | 240 s a run |
| loop | tt | 2500 s | 1266 s | 1500 s, 900 s wall |
| loop | ss | 2634 s | 1217 s | 1500 s, 900 s wall |
| loop | ff | 2927 s | 1432 s | 1500 s, 900 s wall |
| pump | tt / ss / ff | 478 / 434 / 587 s | 382 / 365 / 491 s | 480 s |
| buffer | ss | 173 s | 260 s | 480 s |
| fault (buffer at ss) | ss | 157 s | 97 s | 300 s |
| whole `bash .ci/run` | | about 10,500 s (175 min) | 1702 s | 190 min, 40 min wall |

The same work took 11% less CPU than in the second run, which shows how far the loaded machine moves
these figures. The whole run met both its 40 minutes and its 190 CPU minutes here; the loop bench took
42 to 49 CPU minutes a corner against 25 and 20 to 24 minutes of wall time against 15, and the pump
bench 587 CPU s at ff against 480, so ci_budget stays in `signoff/pending`.

## 2026-12-22, fourth run

The same command, started at 04:59 on commit "Loop bench: the pull-in keeps the whole reference path,
since a shortened one put an ideal connection between the IP's blocks; probe beta in the pending row",
on 8 cores with nothing else running. It ended at 05:36 after 2201 s (36.7 minutes) with
`SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`: the spec step passed 11 of 25 items in
2012 s with every failing item on the pending list, and the faults step passed 1 of 1 in 102 s. The
measurement tests gave 123 passed, 0 failed. Every figure of the report is the same as in the runs
before; the pull-in from the presets, now with the whole reference path, reaches the enable window by
cycle 173, 258 and 100 (runs of 196, 286 and 116 cycles) and took 884, 1221 and 607 CPU s.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 147 / 139 s | 210 / 194 s | 240 s a run |
| ring | ss -20 / 105 C | 134 / 110 s | 176 / 129 s | 240 s a run |
| ring | ff -20 / 105 C | 151 / 138 s | 221 / 188 s | 240 s a run |
| loop | tt | 3587 s | 1684 s | 1500 s, 900 s wall |
| loop | ss | 3814 s | 1977 s | 1500 s, 900 s wall |
| loop | ff | 3954 s | 1883 s | 1500 s, 900 s wall |
| pump | tt / ss / ff | 613 / 557 / 740 s | 508 / 466 / 635 s | 480 s |
| buffer | ss | 222 s | 316 s | 480 s |
| fault (buffer at ss) | ss | 165 s | 102 s | 300 s |
| whole `bash .ci/run` | | about 14,500 s (241 min) | 2201 s | 190 min, 40 min wall |

The whole run met its 40 minutes but not its 190 CPU minutes. The pump and ring benches, unchanged,
took about a quarter more CPU than in the third run, so this run's machine was slower, and the whole
pull-in path added about 380, 500 and 260 CPU s to the loop at tt, ss and ff. ci_budget stays in
`signoff/pending`.

## 2026-12-22, fifth run (failed)

A fresh clone of the branch that brought in the phase-lock flag, the kick on a capacitor, the preset on
vc1, the pump sources at l640 and the path mismatch script on top of the reference path and the
detector window (commit "Merge branch 'main' into integrate"), with the stock ngspice
(`FARM_NGSPICE=0 bash .ci/run`), started at 21:33 on 8 cores. Two pump benches of the faster build ran
beside it from about 21:58 on. It ended at 22:10 after 2212 s with `SIGNOFF FAIL`: the spec step passed
7 of 25 items in 2031 s, the faults step 1 of 1 in 99 s, and the measurement tests 126 of 126.

- The pump bench found no operating point at tt and ss: KLU stopped with a time step too small in the
  whole deck's `op`, once the detector carried the flag's flops. The default sparse solver finds it, so
  the bench's operating point no longer takes KLU (pump bench of the faster build, afterwards: 4.40 ps
  at tt and 5.78 ps at ss). At ff the bench ran: 3.53 ps (mean -0.67 ps, sigma 0.95 ps).
- The loop bench locked in fallback at every corner, but at tt the fitted model's injection settling
  run ended 0.36 ps from the fallback error against 0.3 ps, so locked_injection was 0 (spur -36.63 dBc,
  D 1.98 / 1.79 ps), and at ss the spur run sat -1.19 ps from the fallback error with D 1.94 / 1.40 ps in
  its halves, so no spur was reported. ff locked in both modes with a spur of -35.55 dBc. Every
  transistor run from a settled state now starts with an excursion: at ss vctrl falls by about 0.45 mV
  over cycles 2 to 5 and the error rises by about 4 ps before it turns back, where the runs of the
  reference path alone settled from -2.65 to -1.3 ps without one, so the two checks that place the spur
  run read errors still moving (doc/failures.rst).

| Bench | Condition | CPU | Wall |
|---|---|---|---|
| ring | tt -20 / 105 C | 133 / 111 s | |
| ring | ss -20 / 105 C | 114 / 98 s | |
| ring | ff -20 / 105 C | 138 / 125 s | |
| loop | tt / ss / ff | 3964 / 3985 / 4466 s | about 1800 / 2120 / 2080 s |
| pump | ff | 747 s | |
| buffer | ss | 176 s | |

## 2026-12-22, sixth run

The same branch with the pump sources of run 4 again (the sizing of the fifth run taken back out,
commit "Revert \"Merge branch 'static' into integrate\""), in a fresh clone with the stock ngspice
(`FARM_NGSPICE=0 bash .ci/run`), started at 22:27 on 8 cores with nothing else running. It ended at
23:04 after 2175 s (36.3 minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`:
the spec step passed 11 of 25 items in 2011 s with every failing item on the pending list, the faults
step 1 of 1 in 94 s, and the measurement tests 126 of 126. Wall times are from the run folders' file
times and are approximate.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 109 / 94 s | about 220 / 190 s | 240 s a run |
| ring | ss -20 / 105 C | 97 / 83 s | about 200 / 170 s | 240 s a run |
| ring | ff -20 / 105 C | 119 / 103 s | about 250 / 200 s | 240 s a run |
| loop | tt / ss / ff | 3647 / 3738 / 4284 s | about 1740 / 2080 / 2020 s | 1500 s, 900 s wall |
| pump | tt / ss / ff | 620 / 573 / 775 s | about 450 / 440 / 550 s | 480 s |
| buffer | ss | 163 s | | 480 s |
| fault (buffer at ss) | ss | 151 s | 94 s | 300 s |
| whole `bash .ci/run` | | about 14,700 s (245 min) | 2175 s | 190 min, 40 min wall |

The whole run met its 40 minutes but not its 190 CPU minutes, and ci_budget stays in
`signoff/pending`.

## 2026-12-22, seventh run

A fresh clone of commit fa733c0 ("Plots from the fresh-clone CI of 22:27"), which differs from the
sixth run's in records, the pending list, plots and one line and comment of the pump bench, with the
stock ngspice, started at 23:08 on 8 cores beside the loop bench of the faster build at ff, 105 C,
0.665 V. It ended after 2766 s (46.1 minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed;
open: spec`: the spec step passed 11 of 25 items in 2575 s with every failing item on the pending list,
the faults step 1 of 1 in 119 s, and the measurement tests 126 of 126. Every figure read was the same
as in the sixth run. Its times are not budget figures, because the machine was shared.

## 2026-12-23, first run (failed)

A fresh clone of commit b73fcd5 ("Pump record: the second seed set at ss with the third flag design
..."), which carries the pump of `runs/pump_bench.md` run 6, the third design of the phase-lock flag and
its flagbias leg of cp_bias, with the stock ngspice (`HOME=$(mktemp -d) FARM_NGSPICE=0 bash .ci/run`),
started at 03:41 on 8 cores with nothing else running from about 03:45. It ended at 04:34 after 3146 s
(52.4 minutes) with `SIGNOFF FAIL ashvel (not signed off): 1 passed; failed: spec`: the spec step
passed 7 of 25 items in 2946 s, the faults step 1 of 1 in 116 s, and the measurement tests 126 of 126.

Both failures were at ff, and both were runs that stopped with a time step too small:

- Pump bench: the charge run of seed 11, which finds the seed's balance point, stopped at 1.98 ns
  (trouble reported at the reference driver's node). The charge run had no repeat, as the seed runs
  have. The same deck with the faster build stopped at the same time, and at chgtol 1e-16 it ran to
  its end. The bench now repeats a stopped charge run once at chgtol 1e-16.
- Loop bench: the run from the presets stopped at 8.36 ns and, repeated at 0.9 of its step limit, at
  81.4 ns, both times at the reference driver's node. The faster build stopped at the same 8.36 ns,
  and so did the deck with the pfd and cp_bias of the second flag design put in. The loop bench of
  that design had run to its end at ff an hour before (`runs/loop_corners.md`, run 10), from a deck
  whose reference edge sat 8 fs later. The stop therefore follows the edge placement rather than a
  block. A core run that stops twice is now repeated a third time at 0.8 of its step limit.

Figures at tt and ss, where every row ran:

| Figure | tt | ss |
|---|---|---|
| Band, lock point | 12, 0.3630 V | 7, 0.3479 V |
| Pull-in into the enable window, run length | cycle 175, 196 cycles | cycle 260, 289 cycles |
| Fallback settled error | 0.469 ps | 0.289 ps |
| Transistor checks, first / second | 0.03 / 0.41 ps | -0.30 / 0.22 ps |
| Fallback pair removed, transistors / oscillator core | 0.772 / 0.767 | 0.680 / 0.668 |
| Injection step removed, transistors / phase model | 1.017 / 1.027 | 1.020 / 1.014 |
| Probe beta, first-cycle shrink | 0.384, 0.351 | 0.354, 0.380 |
| Spur run's error less the fallback's | -0.08 ps | -0.04 ps |
| Spur run: D in the two halves, spur | 2.08 / 2.00 ps, -35.91 dBc | 2.05 / 2.00 ps, -35.98 dBc |
| Power | 3.88 mW | 2.48 mW |
| Static phase error, 20 seeds (mean, sigma) | 4.12 ps (-0.67, 1.15) | 5.35 ps (-0.32, 1.68) |

| Bench | Condition | CPU | Budget (CPU) |
|---|---|---|---|
| ring | tt -20 / 105 C | 141 / 127 s | 240 s a run |
| ring | ss -20 / 105 C | 121 / 110 s | 240 s a run |
| ring | ff -20 / 105 C | 150 / 129 s | 240 s a run |
| loop | tt / ss | 5293 / 5422 s | 1500 s |
| pump | tt / ss | 1062 / 991 s | 480 s |
| buffer | ss | 230 s | 480 s |
| whole `bash .ci/run` | | not summed | 190 min, 40 min wall |

The CPU figures are 25 to 70% above the sixth run of 2026-12-22 for the same benches, on a machine
whose load average reached 21 in the spec step, so part of that is the machine. The run missed its 40
minutes (ci_budget). No whole CI was run after the two repeats were added, because less than 90 minutes
of the session were left. The pump bench and the loop bench at ff were run alone on the commit with
the repeats (`runs/pump_bench.md`, `runs/loop_corners.md`).

## 2026-12-23, second run (not read to its end)

A fresh clone of commit b323003 ("Records of the loop bench at ff after the failed CI ..."), with both
repeats of the first run's fixes, was started at 05:09 with the stock ngspice (`HOME=$(mktemp -d)
FARM_NGSPICE=0 bash .ci/run`). By 05:30 the pump bench had run at every corner: 4.12, 5.35 and 3.39 ps at
tt, ss and ff. At ff, seed 11's charge run stopped and its repeat at chgtol 1e-16 ran. The loop bench's
run from the presets at ff stopped twice and ran at 0.8 of its step limit. The loop bench at ff was still
running when the session ended, so this run's last SIGNOFF line and wall time were not read. The commit
after it (b571067) changes only tools outside CI and two failure checks of the pump bench.

The landing of commit df90857 (the same benches as b323003, with only records and tools outside CI
changed after it) then ran the project's CI on the landing machine, which reported it passed in 3108 s
(51.8 minutes). Its log was not kept, so its figures and per-bench CPU were not read. The run is over
the 40 minutes of the budget, and ci_budget stays in `signoff/pending`.

## 2026-12-23, third run

A fresh clone of commit e2e3072 ("Loop bench at tt: the model agrees with the transistors' step runs
..."), which adds the loop model, the model bench (`benches/loop model`), the loop bench's model step
runs and the circuit fault of the model bench, with the stock ngspice (`HOME=$(mktemp -d)
FARM_NGSPICE=0 bash .ci/run`), started at 08:50 on 8 cores with nothing else running. It ended at
09:37 after 2777 s (46.3 minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`:
the spec step passed 18 of 25 items in 2474 s with every failing item on the pending list (hop, the
three logic rows and the three flow rows), the faults step 2 of 2 in 172 s, the measurement tests 129
of 129 and the model tests 60 of 60. The commits after it change documents, records and project rows
of the pending list only.

| Bench | Condition | CPU | Budget (CPU) |
|---|---|---|---|
| ring | tt -20 / 105 C | 122 / 103 s | 240 s a run |
| ring | ss -20 / 105 C | 109 / 94 s | 240 s a run |
| ring | ff -20 / 105 C | 131 / 109 s | 240 s a run |
| model | tt / ss / ff | 234 / 207 / 271 s | 480 s |
| loop | tt / ss / ff | 4120 / 4179 / 4929 s | 1500 s |
| pump | tt / ss / ff | 813 / 756 / 925 s | 480 s |
| buffer | ss | 174 s | 480 s |
| faults (buffer at ss, model bench at three corners) | | model bench 214 / 184 / 226 s under the fault | 900 s in all |
| whole `bash .ci/run` | | about 17,700 s (295 min) | 190 min, 40 min wall |

Figures of the run:

- Model bench: bandwidth 3.48 to 5.00, 3.42 to 4.70 and 3.35 to 4.49 MHz at tt, ss and ff; phase margin
  61.3, 62.7 and 54.2 deg; jitter 2.04 / 0.69, 2.54 / 0.81 and 1.86 / 0.62 ps in fallback / injection
  mode (estimates from simulated sensitivities and device noise, flicker from BSIM-CMG defaults).
- Loop bench: locked in both modes at every corner; spur -35.91, -35.98 and -35.57 dBc; power 3.88 mW
  at tt; probe beta 0.384, 0.354 and 0.406; model against transistors 1.24 / 12.30, 0.98 / 10.75 and
  10.36 / 11.03% (fallback / injection); model speed-up 3.9e6, 6.0e6 and 6.3e6.
- Pump: static phase error 4.12, 5.35 and 3.39 ps.
- Fault of the model bench (leg 2 of the trim drawn as leg 1): bandwidth_low 2.24, 2.09 and 2.04 MHz,
  caught at every corner.

The run missed its 40 minutes by 6.3 and its 190 CPU minutes by about half. The loop bench at ss set
the length: its pull-in from the mid preset (289 cycles of the phase model) ran from about 08:55 to
09:35, after every other run of that corner had ended. ci_budget stays in `signoff/pending`.

## 2026-12-23, fourth run

A fresh clone of commit cd3d134 ("Logic: one place starts every count window; fault patch regenerated
against it"), which adds the sequencer logic `ashvel_ctrl` Verilated into the loop model, the logic
bench, the hop row of the model bench and the logic fault, with the stock ngspice (`HOME=$(mktemp -d)
FARM_NGSPICE=0 bash .ci/run`), started at 19:55:58 on 8 cores with nothing else running. It ended at
20:44:18 after 2900 s (48.3 minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`:
the spec step passed 22 of 25 items in 2436 s with the three flow rows, which are pending, the only
failures; the faults step passed 3 of 3 in 315 s; the measurement tests 129 of 129 and the model tests
71 of 71. The commit after it changes a record only.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 122 / 100 s | 2.3 / 1.9 min | 240 s a run |
| ring | ss -20 / 105 C | 101 / 86 s | 2.0 / 1.6 min | 240 s a run |
| ring | ff -20 / 105 C | 131 / 109 s | 2.6 / 2.0 min | 240 s a run |
| model | tt / ss / ff | 251 / 215 / 274 s | 4.5 / 3.5 / 7.7 min | 480 s |
| loop | tt / ss / ff | 4068 / 4068 / 4853 s | 33.0 / 38.6 / 36.7 min | 1500 s |
| pump | tt / ss / ff | 815 / 753 / 926 s | 11.9 / 11.6 / 12.4 min | 480 s |
| buffer | ss | not printed | 5.1 min | 480 s |
| logic | no corners | under 3 s | 6 s | 180 s |
| faults (buffer at ss, model bench at three corners, logic bench after `make build`) | | | 5.3 min | 900 s in all |
| whole `bash .ci/run` | | about 18,000 s (300 min), the printed figures summed with the faults estimated | 48.3 min | 190 min, 40 min wall |

The wall times are from the start and end of each bench's log in the run folder. Figures of the run:

- Hop: hop_us 1.900, 2.332 and 1.872 us at tt, ss and ff (worst pairs 27 to 28, 21 to 26 and 16 to 30;
  means 1.576, 1.976 and 1.532 us); cold start to injection lock at N = 16 in 19.72, 20.04 and 19.70 us.
- Logic bench: failures 0, cases 57, reset_unknown_outputs 0.
- Model bench: bandwidth 3.35 to 5.00 MHz over the corners, phase margin 54.2 deg at worst, jitter
  2.54 / 0.81 ps at worst in fallback / injection mode (estimates from simulated sensitivities and device
  noise), all as in the third run, with the trim now set by the logic (5, 5, 4).
- Loop bench: locked in both modes at every corner; spur -35.91, -35.98 and -35.57 dBc; power 3.88 mW
  at tt; probe beta 0.384, 0.354 and 0.406; model against transistors within 12.30% at worst.
- Pump: static phase error 4.12, 5.35 and 3.39 ps. Buffer: duty 47.59 to 51.36% at ss.
- Faults: the buffer fault, the model bench's pump fault and the logic fault (injection test skipped)
  each caught.

The run missed its 40 minutes by 8.3, 2 minutes more than the third run, with the same long pole: the
loop bench at ss (38.6 minutes, most of it the pull-in from the mid preset). The logic added under a
minute of wall time. ci_budget stays in `signoff/pending`.

## 2026-12-24, first run

A fresh clone of commit 0c3fae9 ("Core decks leave the window monitor out: its start from uic draws charge from vc1 through internal gate nodes that .ic cannot set; pending row with the runs"), which adds the window monitor (vctrl_monitor, its
bench, its thresholds in the model bench), the logic's monitor hops and MON register, the band rule's
margin and trim product 500, the model bench's ring walks at the other temperature ends and the rows
over every lock point in service, with the stock ngspice (`HOME=$(mktemp -d) FARM_NGSPICE=0 bash
.ci/run`), started at 00:30:16 on 8 cores with nothing else running. It ended at 01:15:23 after 2707 s
(45.1 minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`: the spec step passed
22 of 25 items in 2236 s with the three flow rows, which are pending, the only failures; the faults
step passed 3 of 3 in 315 s; the measurement tests 129 of 129 and the model tests 77 of 77. The
monitor bench is not run by `signoff run`, which runs only benches that a row names (pending
`monitor_bench_in_ci`).

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | not read | 2.7 / 2.2 min | 240 s a run |
| ring | ss -20 / 105 C | not read | 2.1 / 2.0 min | 240 s a run |
| ring | ff -20 / 105 C | not read | 2.7 / 2.2 min | 240 s a run |
| model | tt / ss / ff | 426 / 284 / 350 s | 5.2 / 4.0 / 7.6 min | 480 s |
| loop | tt / ss / ff | 3645 / 3698 / 4363 s | 29.9 / 35.1 / 33.8 min | 1500 s |
| pump | tt / ss / ff | not read | 10.5 / 10.1 / 10.6 min | 480 s |
| buffer | ss | not read | 4.8 min | 480 s |
| logic | no corners | not read | 24 s | 180 s |
| faults | | | 5.3 min | 900 s in all |
| whole `bash .ci/run` | | not summed | 45.1 min | 190 min, 40 min wall |

CPU is the children's user and system time of each bench's own `times` record (`bench.times`), and
wall time the span between the bench's command file and its log in the run folder. The ring, pump,
buffer and logic folders hold no such record, so their CPU was not read. Figures of the run:

- Model bench: bandwidth 3.473 to 6.602 MHz at tt, 3.305 to 6.626 MHz at ss, 3.816 to 6.660 MHz at ff
  over every lock point in service, phase margin 61.31, 60.05 and 56.39 deg; jitter 2.04 / 2.35 / 1.67
  ps in fallback and 0.69 / 0.81 / 0.61 ps with injection (estimates); hop_us 1.944, 2.412 and 1.824 us.
  These equal the figures of the committed parameter files (runs/model.md, runs/logic.md).
- Logic bench: failures 0, cases 87, reset_unknown_outputs 0.
- Loop bench: the fallback settling run at tt settled (the core decks leave the monitor out, pending
  `monitor_loop_deck`); every loop row met as before.
- Faults: the buffer fault, the model bench's pump fault and the logic fault each caught.

The run missed its 40 minutes by 5.1. The long pole is still the loop bench at ss (35.1 minutes).
ci_budget stays in `signoff/pending`.

## 2026-12-24, second run

A fresh clone of commit a4c5250 ("Logic bench: the override release case checks the lock point between
the thresholds beside the band within one"), the first run's design with the CI and monitor records,
two pending rows and that stronger logic case, with the stock ngspice, started at 01:17:15 on 8 cores
with nothing else running. It ended at 02:01:49 after 2674 s (44.6 minutes) with `SIGNOFF OPEN ashvel
(not signed off): 1 passed; open: spec`: the spec step passed 22 of 25 items in 2208 s, the three flow
rows, which are pending, the only failures; the faults step passed 3 of 3 in 312 s; the measurement
tests 129 of 129 and the model tests 77 of 77. The bench figures were not read again beyond the
verdict, since no bench or design changed between the two runs.

## 2026-12-24, third run

A fresh clone of commit ea3c600 ("Pending and wire-load record: the 2x model bench at ff stops in its
injection deck"), which adds the phase-lock flag's set while pump_en is low, the ring walk that keeps the
fast side's deciding band, the model bench's tuning and pump rows to the window's top, the repeat of an
outlying held noise point, the model's input checks and count-based speed tests, with the stock ngspice
(`HOME=$(mktemp -d) FARM_NGSPICE=0 taskset -c 0-5 bash .ci/run`), started at 06:19 on six of the eight
cores. The other two carried the wire-load runs and two other workers' loop runs
throughout (`runs/wire_load.md`), so the wall times below are those of six cores, not of the eight
that the budget names. The spec step ended `OPEN spec 22 of 25 items passed, 3596 s`, the three flow
rows, which are pending, the only failures. The fault step passed 3 of 3 in 383 s, and the run ended
at 07:28 after 4163 s (69.4 minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`.
The measurement tests passed 129 of 129 and the model tests 86 of 86.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 125 / 106 s | 2.3 / 1.8 min | 240 s a run |
| ring | ss -20 / 105 C | 112 / 99 s | 1.9 / 1.6 min | 240 s a run |
| ring | ff -20 / 105 C | 133 / 121 s | 2.7 / 2.4 min | 240 s a run |
| model | tt / ss / ff | 558 / 373 / 448 s | 8.7 / 7.9 / 10.1 min | 480 s |
| loop | tt / ss / ff | 4584 / 4664 / 5404 s | 51.3 / 57.5 / 54.8 min | 1500 s |
| pump | tt / ss / ff | not read | 17.5 / 16.2 / 20.7 min | 480 s |
| buffer | ss | not read | 6.2 min | 480 s |
| logic | no corners | not read | 0.5 min | 180 s |

CPU is each bench's own `bench_cpu_s`, and wall time the span between the bench's command file and its
log. Figures of the run:

- Ring: two-band cover 3.41 to 3.50 GHz at the low end and 8.69 to 8.96 GHz at the high end over the six
  conditions, now that the walk keeps the fast side's deciding band (8.21 GHz before).
- Model bench: hop_us 1.944, 2.412 and 1.788 us at tt, ss and ff; the rows now take the tuning rows up
  to the window's top (`doc/failures.rst`, model bench).
- Loop: both locks at every corner; spur -35.9, -35.9 and -35.1 dBc; power 3.88 mW at tt; agreement
  1.20, 0.97 and 10.41% in fallback and 12.30, 10.75 and 11.02% with injection; probe beta 0.384,
  0.354 and 0.406.
- Pump: static phase error 4.12 and 5.36 ps at tt and ss.

The loop bench took 4584 to 5404 CPU s a corner against 1500, and ci_budget stays pending. The
commit after this run adds only the wire-load report (`doc/wire_load.rst`, its generator, the tuning
and lock plots), records, the README and two project rows of `signoff/pending`, none of which CI reads
beyond printing the pending list.

## 2026-12-24, fourth run

A fresh clone of commit 7622e87 ("Sequencer: a pick that fails its reach gives way to its faster
neighbour"), which adds the logic bench's cold starts from twenty phases of the ring and the reach
check's faster neighbour, with the stock ngspice (`HOME=$(mktemp -d) FARM_NGSPICE=0 bash .ci/run`),
started at 21:29 on all eight cores with nothing else running. The load average stood at 15 to 24
through the first hour, so more simulations ran than there are cores and the CPU figures below are
about twice those of an idle machine. The spec step ended `OPEN spec 22 of 25 items passed, 5111 s`,
the three flow rows, which are pending, the only failures. The fault step passed 3 of 3 in 632 s (the
skipped injection test caught by logic_bench with 12 failures), and the run ended at 23:11 after
6093 s (101.6 minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`. The
measurement tests passed 129 of 129 and the model tests 86 of 86.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 232 / 204 s | 6.1 / 5.0 min | 240 s a run |
| ring | ss -20 / 105 C | 206 / 168 s | 5.3 / 3.9 min | 240 s a run |
| ring | ff -20 / 105 C | 244 / 226 s | 6.4 / 5.8 min | 240 s a run |
| model | tt / ss / ff | 957 / 644 / 779 s | 10.8 / 9.2 / 15.7 min | 480 s |
| loop | tt / ss / ff | 8128 / 8380 / 9913 s | 66.8 / 79.8 / 73.6 min | 1500 s |
| pump | tt / ss / ff | not read | 22.3 / 21.5 / 23.5 min | 480 s |
| buffer | ss | not read | 9.8 min | 480 s |
| logic | no corners | not read | 1.4 min (37 s alone, `runs/logic.md`) | 180 s |

CPU is each bench's own `bench_cpu_s`, and wall time the span between the bench's command file and its
log. Figures of the run:

- Every row but the flow's met: two-band cover 3.41 to 3.50 and 8.69 to 8.96 GHz; jitter 0.62 to
  0.81 ps with injection and 1.68 to 2.35 ps in fallback; bandwidth 3.31 to 6.69 MHz; phase margin
  54.86 deg at ff, 61.08 deg at most; hop_us 1.788 to 2.412 us; spur -35.9 to -35.1 dBc; power
  3.88 mW; static phase error 3.39 to 5.36 ps; duty 47.59 to 51.36%; agreement 0.97 to 10.41% in
  fallback and 10.75 to 12.30% with injection; logic bench 0 failures in 96 cases, reset test 0
  unknown outputs.
- These equal the third run of 2026-12-24 wherever that run gave them, so the sequencer change moved
  no row.

The loop bench took 8128 to 9913 CPU s a corner against 1500 on the loaded machine, and the whole run
101.6 minutes against 40, so ci_budget stays pending.

## 2026-12-24, fifth run

A fresh clone of commit 8821edc ("Logic bench: the held-lock checks of a cold start in one helper ..."),
with the stock ngspice (`HOME=$(mktemp -d) FARM_NGSPICE=0 bash .ci/run`), started at 23:24 on all
eight cores with nothing else running, the load average at 11 to 23. It ended at 01:22 after 118.3
minutes with `SIGNOFF FAIL`. The buffer bench at ss reached its time-out of 10 minutes with 16 of its
20 mismatch seeds done (started at 23:43, beside the three loop and three pump benches), so duty_low
and duty_high had no value, the spec step ended `ERROR spec 20 of 25 items passed, 5900 s`, and the
fault output_pmos_width could catch nothing (`FAIL faults 2 of 3 items passed, 817 s`). The fourth run
had taken 9.8 minutes over the same bench. Every other row had its figure. The buffer bench's time-out
is now 30 minutes, as the other benches' allow for a loaded machine, and no bench or limit changed.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 283 / 234 s | 7.4 / 5.6 min | 240 s a run |
| ring | ss -20 / 105 C | 239 / 214 s | 6.1 / 5.3 min | 240 s a run |
| ring | ff -20 / 105 C | 295 / 254 s | 7.5 / 6.5 min | 240 s a run |
| model | tt / ss / ff | 1120 / 748 / 909 s | 13.0 / 9.7 / 19.0 min | 480 s |
| loop | tt / ss / ff | 9601 / 9703 / 11710 s | 79.3 / 92.1 / 87.8 min | 1500 s |
| pump | tt / ss / ff | not read | 27.0 / 26.0 / 27.6 min | 480 s |
| buffer | ss | not read | 10 min, time-out | 480 s |
| logic | no corners | not read | 1.6 min | 180 s |

## 2026-12-25, first run

A fresh clone of commit 0b361d1 ("Ports and sequencer: register writes are taken from the third ref_clk
edge after reset"), which changes documents only, with the stock ngspice
(`HOME=$(mktemp -d) FARM_NGSPICE=0 bash .ci/run`), started at 04:02 on all eight cores with nothing
else running. The load average read 16.3, 10.9 and 11.4 at 04:13, 04:33 and 04:53. The spec step
ended `OPEN spec 22 of 25 items passed, 4307 s`, the three flow rows, which are pending, the only
failures. The fault step passed 3 of 3 in 542 s, and the run ended at 05:27 after 5105 s (85.1
minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed; open: spec`. The measurement tests
passed 129 of 129 and the model tests 86 of 86.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 184 / 160 s | 4.4 / 4.2 min | 240 s a run |
| ring | ss -20 / 105 C | 161 / 145 s | 4.0 / 3.8 min | 240 s a run |
| ring | ff -20 / 105 C | 198 / 166 s | 5.5 / 3.9 min | 240 s a run |
| model | tt / ss / ff | 768 / 500 / 642 s | 8.3 / 6.9 / 14.6 min | 480 s |
| loop | tt / ss / ff | 7266 / 7392 / 8663 s | 58.9 / 67.8 / 64.6 min | 1500 s |
| pump | tt / ss / ff | not read | 20.2 / 19.1 / 20.6 min | 480 s |
| buffer | ss | not read | 8.4 min | 480 s |
| logic | no corners | not read | 1.6 min | 180 s |

CPU is each bench's own `bench_cpu_s`, and wall time the span between the bench's command file and its
log. Every row figure equals the fourth run of 2026-12-24 (jitter 0.62 to 0.81 ps with injection
and 1.68 to 2.35 ps in fallback, bandwidth 3.31 to 6.69 MHz, phase margin 54.86 deg at ff, hop_us
1.788 to 2.412 us, spur -35.9 to -35.1 dBc, power 3.88 mW, static phase error 3.39 to 5.36 ps, duty
47.59 to 51.36%, logic bench 0 failures in 96 cases). The loop bench took 7266 to 8663 CPU s a corner
against 1500, and the whole run 85.1 minutes against 40, so ci_budget stays pending.

## 2026-12-25, second run

A fresh clone of commit dc2478a ("Pending: the CI budget row gives the latest run, the longest and the
attempts ..."), which changes the pending list and the README's and design review's references to it
after the first run, with the stock ngspice (`HOME=$(mktemp -d) FARM_NGSPICE=0 bash .ci/run`), started
at 05:35 on all eight cores with nothing else running. The load average read 13.1 at 05:45, 15.4 at
06:15 and 3.9 at 06:45. The spec step ended `OPEN spec 22 of 25 items passed, 4487 s`, the three flow
rows, which are pending, the only failures. The fault step passed 3 of 3 in 670 s, and the run ended
at 07:06 after 5449 s (90.8 minutes) with `SIGNOFF OPEN ashvel (not signed off): 1 passed; open:
spec`. The measurement tests passed 129 of 129 and the model tests 86 of 86.

| Bench | Condition | CPU | Wall | Budget (CPU) |
|---|---|---|---|---|
| ring | tt -20 / 105 C | 200 / 181 s | 4.9 / 5.0 min | 240 s a run |
| ring | ss -20 / 105 C | 178 / 153 s | 4.2 / 3.8 min | 240 s a run |
| ring | ff -20 / 105 C | 218 / 182 s | 5.8 / 4.3 min | 240 s a run |
| model | tt / ss / ff | 841 / 542 / 695 s | 9.4 / 8.2 / 14.9 min | 480 s |
| loop | tt / ss / ff | 7445 / 7552 / 8985 s | 60.1 / 70.4 / 66.1 min | 1500 s |
| pump | tt / ss / ff | not read | 20.9 / 20.0 / 21.1 min | 480 s |
| buffer | ss | not read | 9.2 min | 480 s |
| logic | no corners | not read | 1.3 min | 180 s |

Every row figure, worst, least and greatest, equals the first run of 2026-12-25 (the two results
tables compared line by line).
