# CI runs

| Date | Commit | Where | Wall time | CPU (user) | Verdict |
|---|---|---|---|---|---|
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
