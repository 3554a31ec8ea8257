# Logic runs

The sequencer `ashvel_ctrl` (`rtl/`, `doc/sequencer.rst`) runs Verilated inside the loop model
(`model/src/sequencer.cpp`). Every run below is of the model with the logic, from the committed parameter
files `model/params/{tt,ss,ff}.params` (`make model-params` of 2026-12-23), unless it names the model
bench, which measures its own parameters at its corner. Nothing here is a transistor run.

## Logic bench

`build/bin/ashvel_model logic model/params/tt.params model/params/ss.params model/params/ff.params`,
2026-12-23 at 19:36, the RTL of commit "Logic: a hop whose scan finds no band counts the table again".
The next commit, which starts every count window from one place, gave the same notes to every printed
digit and the same three hop figures (19:44).
The same command is the case part of `benches/logic`, and `signoff sim signoff/ashvel.toml logic` gave
failures 0, cases 57 and reset_unknown_outputs 0 in about 2 s of wall time.

| Case | tt | ss | ff |
|---|---|---|---|
| Cold start to injection lock, N = 24 (band, trim, SLOPE) | 19.85 us (12, 5, 91) | 20.18 us (7, 5, 80) | 19.85 us (16, 4, 103) |
| Cold start to injection lock, N = 16 | 19.72 us (23, 5, 91) | 20.04 us (16, 5, 81) | 19.70 us (28, 4, 102) |
| Cold start to injection lock, N = 30 | 19.90 us (7, 5, 91) | 20.34 us (3, 5, 79) | 19.91 us (11, 4, 103) |
| Hop N = 16 to 30 (band) | 1.556 us (7) | 1.916 us (3) | 1.872 us (10) |
| Hop N = 30 to 16 (band) | 1.820 us (23) | 1.764 us (16) | 1.504 us (28) |
| Dead injector | fallback | fallback | fallback |
| Band search that cannot succeed at N = 30 (every band slowed so that band 0 at 0.50 V runs at 0.85 of 7.5 GHz) | cal_fail at 19.45 us, band 0 held | 19.47 us | 19.40 us |
| Divider edge one ring period off after the counts | no enable before 16 flag cycles | as tt | as tt |
| Phase-lock flag forced high while pump_en is low | inj_lock 16 or more cycles after the pump's return | as tt | as tt |
| Reference 20% fast after lock | lol, table counted again, band 12 to 8, relocked in 11.91 us | band 7 to 4, 12.48 us | band 16 to 12, 11.50 us |
| div_clk stopped in lock | lol, cal_fail 5.53 us later | as tt | as tt |
| Band override (lock band), band 0 by override, trim override 12 | lock, cal_fail on band 0, lock at trim 12 | as tt | as tt |
| Band override from reset on the next slower band, then released | lock on it, then the cold start's band without a new table | as tt | as tt |
| Fallback-only, injection-only, injection-only with a dead injector | fallback, inj_lock, cal_fail with injection held | as tt | as tt |
| NCODE 15 after lock | refused, lock held | as tt | as tt |
| NCODE writes during the band table (N = 18) and the slope (N = 28) | inj_lock at N = 28, trim as without writes | as tt | as tt |
| Reset 100 cycles into a hop | controls off in reset, cold start to N = 24 | as tt | as tt |
| Ring at 0.96 after lock, hop to N = 20 | 1.684 us, table rescaled, band 15 | 1.936 us, band 10 | 1.484 us, band 20 |
| Ring at 0.90 after lock, hop to N = 20 | 11.93 us, table counted again, band 14 | 12.12 us, band 8 | 11.70 us, band 18 |

Every case passed at every corner (19 cases a corner). The drift cases are functional checks. A ring
10% off its calibration needs the table again, which takes about 12 us, and no row bounds it.

Three cases were checked against the faults they aim at, each planted by hand in a copy of the tree
(not committed): the band table counted on the override band under band override (the release case
failed, as its hop had to count the table again), a window start that waits without limit on a stuck
acknowledge (the div_clk case failed, lol never set and no cal_fail within 40 us), and the skipped
injection test of the logic fault below.

The reset test (`benches/logic_reset.sv`, Icarus 13, `iverilog -g2012`) checks every output on both
reference edges, reading every register address in turn, through a reset from time zero and a second
reset in the middle of the cold start: 2030 checks, no output unknown. With the reset of the band
output flop removed by hand in a copy, it counted 2 unknown outputs (band and the read port), which
shows that the check sees a missing reset.

The logic fault `tests/faults/skip_injection_test.patch` (the injection test skipped) was applied to a
copy and built: the dead-injector cases, the forced-flag case and injection-only with a dead injector
failed (4 failures at tt), so `logic_bench` fails under it.

## Hops over every pair of N codes

`build/bin/ashvel_model hops model/params/CORNER.params`, 2026-12-23 at 19:36, the same RTL: a cold
start to N = 16, then one closed walk through all 210 ordered pairs of N codes, each hop from injection
lock to injection lock with the band search, 50 cycles after the previous lock.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| hop_us, worst pair | 1.900 (27 to 28) | 2.332 (21 to 26) | 1.872 (16 to 30) | at most 2.5 |
| Mean over the pairs | 1.576 us | 1.976 us | 1.532 us | |
| Cold start to injection lock at N = 16 (note) | 19.72 us | 20.04 us | 19.70 us | not bounded |
| CPU of the command | 0.54 s | 0.61 s | 0.51 s | |

At ss the worst hop leaves 0.17 us, under a tenth of the limit. Its time goes to the check counts
(0.73 us when a second count is needed), tracking (1.20 us, four windows, since the first window still
holds the pull-in from the mid preset) and the injection test (0.34 us).

The model bench prints the same figure from its own parameters at each corner (`signoff sim ... model`).
At tt it gave 1.90 us (FARM_NGSPICE=1, 2026-12-23 at 19:05, the RTL before the last three logic
commits, whose committed-parameter figure at tt did not move), and at ss and ff 2.332 and 1.872 us
(FARM_NGSPICE=1, 2026-12-23 at 19:37 and 19:39, on the RTL of 19:36), equal to the figures above.

Under the circuit fault `tests/faults/pump_trim_leg.patch` the model bench at tt (FARM_NGSPICE=1,
19:50) still ends with its figures rather than an error: bandwidth_low 2.236 MHz, which fails as the
fault entry expects, and hop_us 20 us, the time-out, since with about half the pump current some hops
did not lock within the 8 tracking windows and ended in cal_fail.
