# Block checks, first cut

Plain decks run with `tools/spice_run.sh CORNER DECK FOLDER` on 2026-12-20, schematic, wire_scale 1.
Corners: tt 0.70 V 25 C, ss 0.665 V 105 C, ff 0.735 V -20 C.

## Divider and retimer (benches/divider.sp)

| Figure | tt | ss | ff |
|---|---|---|---|
| Ratio at 9 GHz for N = 16, 24, 25, 30, 31 | all right | all right | all right |
| Cell 1 highest toggle frequency (N = 31) | 28 GHz | 19 GHz | 39 GHz |
| fin edge to divider output, 7.5 GHz | 32.0 ps | 47.8 ps | not run |
| clk to div_pfd | 19.8 ps | 29.8 ps | not run |
| Setup margin at 7.5 GHz (27 ps needed) | 58.3 ps | 43.1 ps | not run |
| Hold margin | 73.9 ps | 87.5 ps | not run |
| Divider supply at 6 GHz, N = 24 | 22.8 uA | 23.0 uA | not run |

The tt and ss margins were taken before the bench's step was capped at 2 ps and were not rerun.

## Detector, pump, bias, preset (benches/pump_check.sp and scripts outside the project)

The reset pulse and the path check come from `benches/pump_check.sp`. The pump current, bias, kick
and preset figures were taken with scripts in a run folder that is not part of the project, so they
are recorded here but cannot be repeated from the repository yet.

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| Reset pulse | 33.3 ps | 44.5 ps | 26.7 ps | 25 to 45 ps |
| vcp move, div 20 ps late / early | +0.18 / -0.21 mV | +0.14 / -0.19 mV | +0.23 / -0.24 mV | right sign |
| Icp at trim 8, 0.325 V | 22.29 uA | 18.52 uA | 28.39 uA | 22 uA |
| Worst up/down mismatch, 0.20 to 0.45 V | 0.15% | 1.49% | 0.07% | 2% |
| Leakage, pump_en low | | 0.07 nA | | 10 nA at 105 C |
| Icp R1 at trim 8 | 111.5 mV | 111.1 mV | 113.6 mV | +-10% |
| Kick charge per pulse | 56 to 57 fC | 59 fC | 49 fC | 57 fC |
| Kick leakage between pulses | 0.003 nA | 0.63 nA | below 0.02 nA | none |
| Preset low / mid / high | 0.248 / 0.324 / 0.399 V | 0.236 / 0.306 / 0.376 V | 0.261 / 0.341 / 0.421 V | ratio of vdd |

## Kick into the filter (benches/kick_check.sp)

One pump_kick pulse with the pump held, vctrl preset to 0.325 V, run 2026-12-20.

| Corner | vctrl step | Peak over final |
|---|---|---|
| tt | 1.250 mV | 0.012 mV |
| ss | 1.125 mV | 0.031 mV |
| ff | 1.399 mV | 0.002 mV |

vctrl rises to its new value with no overshoot, because the charge goes to the node between R1 and
C1. At Kvco/f of 0.84 per volt (ring bench, tt) 1.25 mV is a 0.105% frequency step.

## Reference path, injector and output buffer (benches/injector.sp, benches/buffer_check.sp)

| Corner, frequency (band, vctrl) | Pulse width | beta | Real path (ref_inj to div_pfd) |
|---|---|---|---|
| tt 6.04 GHz (11, 0.325 V) | 26.7 ps | 0.305 | 73.3 ps |
| ss 5.88 GHz (7, 0.325 V) | 31.4 ps | 0.276 | 92.8 ps |
| ff 5.94 GHz (15, 0.325 V) | 21.2 ps | 0.331 | 59.9 ps |
| tt 7.97 GHz (7, 0.40 V) | 26.6 ps | 0.271 | 68.2 ps |
| tt 3.72 GHz (24, 0.30 V) | 27.0 ps | 0.325 | 84.9 ps |

| Corner | ref_inj rise / fall | ref_pfd rise / fall | Replica delay | m = replica - real |
|---|---|---|---|---|
| tt | 19.0 / 23.4 ps | 20.0 / 23.1 ps | 72.2 ps | -1.1 ps |
| ss | 21.1 / 23.2 ps | 21.8 / 23.0 ps | 91.7 ps | -1.1 ps |
| ff | 16.5 / 18.6 ps | 18.0 / 18.3 ps | 57.1 ps | -2.8 ps |

| Corner, frequency | Duty at clk_out | Buffer power |
|---|---|---|
| ss 7.40 GHz (5, 0.45 V) | 49.65% | 0.112 mW |
| tt 6.04 GHz (11, 0.325 V) | 50.93% | 0.089 mW |
| ff 5.93 GHz (15, 0.325 V) | 52.36% | 0.088 mW |

beta is taken from a single injection at a set lag of the free-running n1 edge, as the slope of the
advance 12 cycles later over lags of -5, 0 and +5 ps. The duty figures are nominal, with no mismatch.
