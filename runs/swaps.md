# Behavioural loop and block swaps, tt

`make swaps` (benches/swaps), tt, 0.70 V, 25 C, run 2026-12-20. Each step runs the fallback leg of the
loop bench (operating-point search in situ, 20 ps start error, 100 reference cycles, N = 24) with the
listed blocks still behavioural (benches/stand_ins.sp) and every other block as transistors. The loop
filter is the product's at every step. The behavioural ring's gain law was fitted to the ring bench
at tt (band 0 at 11.86 GHz, 8.7% per code, Kvco/f 0.84 per volt).

| Step | Still behavioural | Band, start vctrl | Locked | Mean phase error | Span, last 16 cycles | CPU of the leg |
|---|---|---|---|---|---|---|
| 0 | every block but the filter | 11, 0.3131 V | 1 | -1.39 ps | 2.65 ps | 37 s |
| 1 | all but the ring | 11, 0.3200 V | 1 | 3.78 ps | 2.14 ps | 262 s |
| 2 | detector, pump, bias, preset, reference path, injector, output buffer | 11, 0.3202 V | 1 | 4.48 ps | 2.23 ps | 1236 s |
| 3 | reference path, injector, output buffer | 11, 0.3205 V | 1 | 21.76 ps | 7.25 ps | 1979 s |
| 4 | injector | 11, 0.3209 V | 1 | 20.11 ps | 4.95 ps | 2109 s |
| 5 | none (the loop bench itself, both legs) | see runs/loop_tt.md |

From step 3 on the transistor pump starts before its replica loop has settled from power-up: the
phase error of step 3 runs +21, +8, -5 ps in the first cycles, then out to -376 ps by cycle 20 while
vctrl rises 5 mV, and back to +18 ps by cycle 99. It still meets the lock rule over the last 16
cycles, but its mean error is still settling. The loop bench now starts the pump and its bias from their operating point (runs/loop_tt.md). Step 4 ran before the bench took the reference path
delay after the biases settle, so its start error was 156 ps, not 20 ps (the transistor reference path
is 245 ps at 0.3 ns after power-up and 108 ps once settled). It went out to -377 ps and back to +18 ps
by cycle 99, and met the lock rule over the last 16 cycles.

A first pass of steps 1 to 4 was made before two bench faults were mended (the search measured the
ring while it still settled from power-up, and waveform times were written with too few digits). In
that pass step 1 started 0.8% off frequency and had not locked after 100 cycles; its file could not be
read. Those runs are superseded by the table above.
