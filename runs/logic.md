# Logic runs

The sequencer `ashvel_ctrl` (`rtl/`, `doc/sequencer.rst`) runs Verilated inside the loop model
(`model/src/sequencer.cpp`). Every run below is of the model with the logic, from the committed parameter
files `model/params/{tt,ss,ff}.params` (`make model-params` of 2026-12-23), unless it names the model
bench, which measures its own parameters at its corner. Nothing here is a transistor run.

## Logic bench

`build/bin/ashvel_model logic model/params/tt.params model/params/ss.params model/params/ff.params`,
2026-12-23 at 20:05, the RTL of this record's commit. The same command is the case part of
`benches/logic`, and `signoff sim signoff/ashvel.toml logic` gave failures 0, cases 51 and
reset_unknown_outputs 0 in 2.0 s of wall time.

| Case | tt | ss | ff |
|---|---|---|---|
| Cold start to injection lock, N = 24 (band, trim, SLOPE) | 19.94 us (12, 5, 92) | 20.31 us (7, 5, 81) | 19.86 us (16, 4, 103) |
| Cold start to injection lock, N = 16 | 19.71 us (23, 5, 90) | 19.84 us (16, 5, 81) | 19.70 us (28, 4, 102) |
| Cold start to injection lock, N = 30 | 19.90 us (7, 5, 91) | 20.26 us (3, 5, 79) | 19.94 us (11, 4, 103) |
| Hop N = 16 to 30 | 1.556 us | 1.912 us | 1.432 us |
| Hop N = 30 to 16 | 1.820 us | 1.764 us | 1.504 us |
| Dead injector | fallback | fallback | fallback |
| Band search that cannot succeed at N = 30 (every band slowed so that band 0 at 0.50 V runs at 0.85 of 7.5 GHz) | cal_fail at 19.45 us, band 0 held | 19.48 us | 19.39 us |
| Divider edge one ring period off after the counts | no enable before 16 flag cycles | as tt | as tt |
| Phase-lock flag forced high while pump_en is low | inj_lock 16 or more cycles after the pump's return | as tt | as tt |
| Reference 20% fast after lock | lol, table counted again, band 12 to 8, relocked in 11.83 us | band 7 to 4, 12.44 us | band 16 to 12, 11.50 us |
| Band override (lock band), band 0 by override, trim override 12 | lock, cal_fail on band 0, lock at trim 12 | as tt | as tt |
| Fallback-only, injection-only, injection-only with a dead injector | fallback, inj_lock, cal_fail with injection held | as tt | as tt |
| NCODE 15 after lock | refused, lock held | as tt | as tt |
| NCODE writes during the band table (N = 18) and the slope (N = 28) | inj_lock at N = 28, trim as without writes | as tt | as tt |
| Reset 100 cycles into a hop | controls off in reset, cold start to N = 24 | as tt | as tt |
| Ring at 0.96 after lock, hop to N = 20 | 1.684 us, table rescaled, band 15 | 2.272 us, band 10 | 1.484 us, band 20 |
| Ring at 0.90 after lock, hop to N = 20 | 11.87 us, table counted again, band 14 | 11.98 us, band 8 | 11.72 us, band 18 |

Every case passed at every corner (17 cases a corner). The drift cases are functional checks. A ring
10% off its calibration needs the table again, which takes about 12 us, and no row bounds it.

The reset test (`benches/logic_reset.sv`, Icarus 13, `iverilog -g2012`) checks every output on both
reference edges, reading every register address in turn, through a reset from time zero and a second
reset in the middle of the cold start: 2030 checks, no output unknown. With the reset of the band
output flop removed by hand in a copy, it counted 2 unknown outputs (band and the read port), which
shows that the check sees a missing reset.

The logic fault `tests/faults/skip_injection_test.patch` (the injection test skipped) was applied to a
copy and built: the dead-injector cases, the forced-flag case and injection-only with a dead injector
failed (4 failures at tt), so `logic_bench` fails under it.

## Hops over every pair of N codes

`build/bin/ashvel_model hops model/params/CORNER.params`, 2026-12-23 at 20:05: a cold start to N = 16,
then one closed walk through all 210 ordered pairs of N codes, each hop from injection lock to
injection lock with the band search, 50 cycles after the previous lock.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| hop_us, worst pair | 1.900 (27 to 28) | 2.332 (17 to 29) | 1.828 (25 to 17) | at most 2.5 |
| Mean over the pairs | 1.580 us | 1.972 us | 1.504 us | |
| Cold start to injection lock at N = 16 (note) | 19.71 us | 19.84 us | 19.70 us | not bounded |
| CPU of the command | 0.30 s | 0.43 s | 0.29 s | |

The model bench prints the same figure from its own parameters at each corner (`signoff sim ... model`,
recorded below when run).
