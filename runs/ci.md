# CI runs

| Date | Commit | Where | Wall time | CPU (user) | Verdict |
|---|---|---|---|---|---|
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
