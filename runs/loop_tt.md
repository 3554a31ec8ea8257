# Loop bench at tt

Whole transistor deck (`ashvel_core` with every leaf block as transistors, ref_in through two kit-sized
inverters, clk_out into 20 fF), N = 24, tt 0.70 V 25 C, schematic. Both legs start with the reference
20 ps ahead of the divider at the detector and run side by side on one core each.

## Run 1: CI run of 2026-12-20, pump started from power-up

| Figure | Value |
|---|---|
| Band and start vctrl from the in-situ search | 11, 0.32184 V (5.998 GHz free running) |
| Reference path, ref source to detector | 107.5 ps |
| locked_fallback | 1 (mean error 26.2 ps, span 7.3 ps over the last 16 cycles) |
| locked_injection | 0 (span 15.9 ps over the last 16 cycles) |
| First-cycle shrink of the start error, injection and pump alone | 0.644 and 0.162, so injection acts |
| spur | not settled (drift 7.97 ps in the first half of the window, -0.63 ps in the second) |
| power_mw, last 16 cycles of the injection leg | 3.68 mW |
| CPU, fallback leg (100 cycles) | 2431 s |
| CPU, injection leg (72 cycles) | 1905 s |

Both legs went out to about -420 ps (fallback) and -388 ps (injection) within 25 cycles while vctrl
rose, because the core powers up from zero and the pump's replica loop had not settled when the pump
was enabled 6.5 ns later. The fallback leg came back and met the lock rule with its error still
easing from 38 ps toward 22 ps. The injection leg held at about -120 ps for 15 cycles, then moved to
+7.7 ps by cycle 60 and stayed there within 1.2 ps, five cycles too late for the 16-cycle window.

## Run 2: pump and bias started from their operating point

`signoff sim signoff/ashvel.toml loop --corner tt`, 2026-12-20, with the bench starting the pump and
cp_bias from their own operating point at the start vctrl, as the sequencer's 64 bias cycles would.

| Figure | Value |
|---|---|
| Band and start vctrl | 11, 0.32189 V (5.998 GHz free running) |
| locked_fallback | 1 (mean error 10.2 ps, span 1.5 ps over the last 16 cycles) |
| locked_injection | 1 (mean error 3.8 ps, span 0.11 ps over the last 16 cycles) |
| First-cycle shrink, injection and pump alone | 0.365 and -0.100, so injection acts by 0.46 |
| spur_dbc | -33.4 dBc, settled (drift 2.69 ps and 2.73 ps in the two halves) |
| power_mw | 3.68 mW |
| CPU, fallback leg (100 cycles) | 2485 s |
| CPU, injection leg (72 cycles) | 1857 s |

The injection leg's error runs 12.4, 7.9, 5.4, 4.2 ps and settles at 3.8 ps. The first sample is
already 12.4 ps, not 20 ps, because the first injection moves the edge that the retimer passes to
the detector in the same cycle. No whole CI run was made with this bench; the run above is the only
one.

Each leg takes more than 30 minutes of one core, so the specification's two-run form would apply. It
is not built; that stands as loop_two_run_form in signoff/pending.
