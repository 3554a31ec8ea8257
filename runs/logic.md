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

## Window monitor

The RTL of commit "Logic and model: the window monitor's sampling, monitor hops and MON register ..."
with the monitor's later changes of 2026-12-23 (the scaled table of a monitor hop, a flag soon after a
monitor hop disarms, the first count as the check, no second injection test, 24 cycles of preset
settling), on the parameter files regenerated at 23:20 with the ring's rows at both temperature ends and
the monitor's measured thresholds (`make model-params`, FARM_NGSPICE=1).

### Logic bench

`build/bin/ashvel_model logic model/params/tt.params model/params/ss.params model/params/ff.params`, and
`signoff sim signoff/ashvel.toml logic` (8.8 s wall), 2026-12-23 at 23:33: failures 0, cases 87 (29 a
corner), reset_unknown_outputs 0. The ring drifts by blending its rows from one temperature end to the
other in time, starting from a cold start at N = 24 with the ring at the first end.

| Case | tt | ss | ff |
|---|---|---|---|
| 105 to -20 C in 1 ms: monitor hops, lock point while locked (V) | 2, 0.3323 to 0.3778 | 1, 0.3156 to 0.3943 | 2, 0.3489 to 0.4028 |
| -20 to 105 C in 1 ms | 1, 0.3651 to 0.4374 | 1, 0.3482 to 0.4155 | 1, 0.3752 to 0.4592 |
| Longest monitor hop in the 1 ms swings (us) | 1.49 | 1.68 | 1.80 |
| 105 to -20 C in 10 us | 1, 0.3206 to 0.3778 | 1, 0.3070 to 0.3943 | 1, 0.3391 to 0.4048 |
| -20 to 105 C in 10 us | 1, 0.3776 to 0.4468 | 1, 0.3483 to 0.4246 | 1, 0.3755 to 0.4715 |
| Longest monitor hop in the 10 us swings (us) | 14.06 | 1.82 | 13.80 |
| Thresholds (V) | 0.3324, 0.4373 | 0.3156, 0.4154 | 0.3490, 0.4591 |
| NCODE hops to N = 16 to 30 land at (V) | 0.3664 to 0.3976 | 0.3422 to 0.4061 | 0.3777 to 0.4067 |

Every drift ends in injection lock at the N of its start with the lock point between the thresholds and
the monitor armed. In the 1 ms swings the lock point passes a threshold by under 0.2 mV before the
fourth sample. In the 10 us swings it passes by up to 12 mV, still inside the span where the rows hold
(runs/window.md), and at tt and ff the monitor hop's tracking cannot hold the flag while the ring moves
about 1% a microsecond, so it counts the table once more and ends about 14 us after the flag. These are
notes of a swing a hundred times faster than the 1 ms case. The other monitor cases:

- A high threshold 2 mV under the lock point at N = 24 gives one monitor hop that comes back to its own
  band and disarms the monitor at tt and ff, and one hop to the faster band at ss. A low threshold 2 mV
  over it gives one hop to the slower band at tt, and one hop that comes back and disarms at ss and ff.
  In every case an NCODE write rearms the monitor and no second hop comes in 80 us.
- One band faster than the pick by band override locks at 0.3213, 0.3452 and 0.3386 V, below the low
  threshold, and a band search that cannot succeed ends in cal_fail. Neither takes a monitor sample.
- vc_low toggling on every sample for 100 samples starts no hop.
- A hop to N = 20 at the start of a 10 us swing ends in injection lock at N = 20 between the thresholds.

### Hops with the monitor

`build/bin/ashvel_model hops model/params/CORNER.params`, 2026-12-23 at 23:33. Each NCODE hop is now
followed for six monitor samples, and the figure includes the monitor hops of 1 ms swings over the
corner's temperature range, both ways, at N = 16, 23 and 30.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| hop_us | 1.944 | 2.412 | 1.824 | at most 2.5 |
| Worst NCODE hop | 1.944 (18 to 29) | 2.412 (26 to 24) | 1.704 (26 to 25) | |
| Mean NCODE hop | 1.648 us | 2.008 us | 1.452 us | |
| NCODE hops followed by a monitor hop | 0 of 210 | 0 of 210 | 0 of 210 | |
| Monitor hops in the swings, longest | 9, 1.892 us | 8, 2.244 us | 8, 1.824 us | |
| Cold start to injection lock at N = 16 (note) | 19.82 us | 20.12 us | 19.65 us | not bounded |

The ss hop leaves 0.088 us, under a tenth of the limit, against 0.17 us before the band rule's margin:
the landings now lie higher in the window, so the pull-in from the mid preset is longer, and the
shorter preset settling (24 cycles) won back part of it (doc/failures.rst).

## Cold starts from twenty phases of the ring

`build/bin/ashvel_model logic model/params/tt.params model/params/ss.params model/params/ff.params`,
2026-12-24, on the committed parameter files. The case starts the ring at twenty phases spread over one
divider period (`Loop::delay_ring`, a twentieth of N ring cycles apart) and runs the cold start of the
logic bench from each. The run at 20:58 had the sequencer before the reach check's faster neighbour,
the run at 20:59 the sequencer with it. The committed form of the change printed the same log at
21:25, and `signoff sim signoff/ashvel.toml logic` on it gave failures 0, cases 96 (32 a corner) and
reset_unknown_outputs 0 over 2030 reset checks in about 37 s of wall time (21:26).

| Corner, N | Band by phase, before | After |
|---|---|---|
| tt, 16 / 24 / 30 | 24 / 12 / 8 at every phase | the same |
| ss, 16 | 17 at every phase | the same |
| ss, 24 | 7 at 10 phases, 8 at 10 | the same |
| ss, 30 | 3 at 8 phases, 4 at 10, cal_fail on band 4 at phases 1 and 17 | 3 at 10 phases, 4 at 10 |
| ff, 16 | 29 at 10 phases, 30 at 10 | the same |
| ff, 24 | 16 at 10 phases, 17 at 10 | the same |
| ff, 30 | 11 at every phase | the same |

At ss, N = 30 band 3's mean table count is 61.5 (7.211 GHz at the mid preset) and band 4's 57.9 at
SLOPE 80, whose reach needs 57.5. At phases 1 and 17 band 3 read 62 and band 4 read 57, so the old
sequencer failed band 4 and set cal_fail. The new one takes band 3 there. Every other case printed the
same notes in both runs to the last digit (the two logs differ only in the ss, N = 30 phase case).

`build/bin/ashvel_model hops` on the three files gave the same figures with both sequencers: hop_us
1.944, 2.412 and 1.824 us at tt, ss and ff (21:01, and 21:25 on the committed form). The model bench
at ss (`signoff sim signoff/ashvel.toml model --corner ss`, FARM_NGSPICE=1, 21:11, 607 CPU s) ran the
first form of the change, which differs from the committed one only under band override. It gave
hop_us 2.412 us, bandwidth 3.305 to 6.626 MHz, phase margin 60.05 deg, jitter 0.808 ps with injection
and 2.349 ps in fallback: the hop_us of the fresh-clone CI of 2026-12-24 at 06:19, and the bandwidth
and phase margin that the README gives from that CI. Its measured ss file has the same band rows as
the committed one, and from twenty phases at N = 30 it ended in cal_fail at two phases with the old
sequencer and at none with the new.

A scratch program, not committed, ran the same twenty-phase cold start at every N from 16 to 30 on each
committed file, and on the ring's rows of the other temperature end. The old sequencer failed only at
ss, N = 30 with the file's own rows (2 of 20), and the new one at none. With the ss file's -20 C ring
rows, N = 28 ends in fallback from all 20 phases with either sequencer. The injection test fails
there because the file's inj_seen sample, 74.7 ps after the gate, lies 3.3 ps past half a ring period
(pending `inj_seen_sample_ss`). The model's window analysis takes as landings every band that the band
rule can choose with each count read one high or low. On the committed files the only pick whose reach
a count read one low can fail is band 4 at ss, 105 C, N = 30, and its faster neighbour, band 3, is
among those landings (lock point 0.347 V). The reach check's fallback therefore adds no lock point to
the rows.
