# Ashvel

Ashvel is the per-tile clock of a many-core accelerator. It multiplies a 250 MHz reference by
N = 16 to 30 and gives 4.0 to 7.5 GHz on the ASAP7 predictive kit at 0.7 V +-5%, from -20 to
105 C. A three-stage inverter ring is injection locked to every rising reference edge, and an
integer-N charge-pump loop (the tracking loop) keeps the ring's free-running frequency on N fref, so
that injection only has to correct phase. When injection lock is not detected, the same loop runs
alone as a plain integer-N PLL (fallback mode).

This is a pre-layout design on predictive models. Every analog block is a hand-written SPICE
subcircuit in `spice/`, sized from gm/ID and delay tables simulated in ngspice
(`tools/device_tables.sh`, tables in `doc/tables/`). The logic and the loop model are not built yet.

```
 ref_in ─▶ ref_buffer ─┬──────────────────────────▶ injector ──(pulls ring stage 1 low)──┐
                       │                                                                  ▼
                       └─▶ ref_delay ─▶ pfd ─up/dn─▶ charge_pump ─▶ loop_filter ─vctrl─▶ ring_vco ─▶ out_buffer ─▶ clk_out
                                        ▲   ▲         ▲    ▲   ▲ kick     ▲                │ n1 │ n2    (20 fF)
                                        │ pump_en   trim cp_bias        vctrl_preset       │    │
                                        └─── retimer (div_pfd) ◀── divider (4 x tspc23) ◀──┘    │
                                               ▲ clocked by n2 ──────────────────────────────────┘
                                               └─▶ div_clk (own buffer), inj_seen ─▶ logic (not built)
```

## Results

Figures from the schematic, with the run that made each. "Open" rows stand in `signoff/pending`.

| Row of the specification | Limit | Figure | Run | State |
|---|---|---|---|---|
| Two-band cover, low end | at most 4.0 GHz | 3.56 GHz, worst of six (ff, -20 C) | ring bench, tt/ss/ff at -20 and 105 C, 2026-12-20 (`runs/ring.md`) | met |
| Two-band cover, high end | at least 7.5 GHz | 9.79 GHz, worst of six (ss, 105 C) | ring bench, as above | met |
| Lock on transistors at tt, fallback | locked | locked (mean 10.2 ps, span 1.5 ps over the last 16 cycles) | loop bench, tt, run 2 of 2026-12-20 (`runs/loop_tt.md`) | met |
| Lock on transistors at tt, injection | locked | locked (mean 3.8 ps, span 0.11 ps); injection acts (first-cycle shrink 0.365 against -0.100) | loop bench, as above | met |
| Power at 6 GHz, tt, injection mode | at most 13 mW | 3.68 mW | loop bench, as above | met |
| Reference spur, N = 24, injection | at most -30 dBc | -33.4 dBc at tt, settled | loop bench, as above | open at ss and ff |
| Lock at every corner | locked | transistor legs at tt only | loop bench stops after its search at ss and ff | open |
| Integrated jitter, injection and fallback | 3.0 ps and 5.0 ps | not estimated | loop model not built | open |
| Static phase error over mismatch | at most 10 ps | not measured | pump bench not built | open |
| Duty cycle at 7.5 GHz, ss, over mismatch | 50 +- 4% | 49.65% at 7.40 GHz with no mismatch | buffer_check deck, ss, 2026-12-20 | open |
| Tracking bandwidth and phase margin | 3 to 8 MHz, 50 deg | not computed | loop model not built | open |
| Hop time | at most 2.5 us | not computed | loop model and logic not built | open |
| Model against transistors | within 20% | no model | loop model not built | open |
| Logic bench, reset test, flow slack | | not built | logic not built | open |

First-cut block figures against the budgets of the plan, from the ring bench (`runs/ring.md`) and the
plain block decks (`runs/blocks.md`), at tt, ss and ff, 2026-12-20:

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| ring_vco | fine range, least over the bands and both temperatures | 19.1% | not kept | 17.8% |
| ring_vco | top step, both temperatures | 7.45 to 7.52% | not kept | 7.39 to 7.42% |
| injector | pulse width | 26.7 ps | 31.4 ps | 21.2 ps |
| injector | beta near 6 GHz | 0.305 | 0.276 | 0.331 |
| ref_delay | path mismatch m near N = 24 | -1.1 ps | -1.1 ps | -2.8 ps |
| charge_pump | Icp at trim 8 | 22.3 uA | 18.5 uA | 28.4 uA |
| charge_pump | worst up/down mismatch, 0.20 to 0.45 V | 0.15% | 1.49% | 0.07% |
| cp_bias | Icp R1 | 111.5 mV | 111.1 mV | 113.6 mV |
| pfd | reset pulse | 33.3 ps | 44.5 ps | 26.7 ps |
| tspc23 | cell 1 toggle limit | 28 GHz | 19 GHz | 39 GHz |
| retimer | setup margin at 7.5 GHz | 58.3 ps | 43.1 ps | not run |

Nothing analog is drawn on ASAP7, so every figure is from the schematic with estimated wire loads.
The loop bench holds every block as transistors from ref_in to clk_out: ref_buffer, ref_delay,
injector, pfd, charge_pump, cp_bias, loop_filter, vctrl_preset, ring_vco, out_buffer, the divider
of four tspc23 cells and the retimer, driven through two kit-sized inverters and loading clk_out with
20 fF.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45
and the ASAP7 kit under `PDK_ROOT`. `signoff run signoff/ashvel.toml` runs every bench at the
typical, slow and fast corners and holds each figure to the specification's limits, which
`signoff/ashvel.limits.toml` holds unchanged. Only a run whose last line is SIGNOFF PASS is signed
off. Today the run ends in SIGNOFF OPEN: every item that fails stands in `signoff/pending` with its
reason, and `make test` prints that list.

## Use

```
make        # build the measurement tool, then run the whole transistor loop at tt and print its figures
make test   # unit tests of the measurement code, then signoff run, whole
```

`.ci/run` installs what the two commands need (Debian's catch2 and the compiler) and calls
`make test`. Other targets record sweeps outside CI:

| Target | Does |
|---|---|
| `make tables` | the gm/ID and inverter delay tables at tt |
| `make ring-spread` | the ring bench at the six corner and temperature conditions, and the spread s |
| `make swaps` | the behavioural loop and the block-by-block swap to transistors at tt |
| `make plots` | the PNG plots in `doc/plots` from the last tt runs |

## Files

| Path | Holds |
|---|---|
| `spice/` | one subcircuit a block, `divider` and `ashvel_core` as parents |
| `benches/ring`, `benches/loop` | the command benches that signoff runs |
| `benches/*.sp` | plain ngspice decks of the block checks (`tools/spice_run.sh CORNER DECK FOLDER`) |
| `benches/swaps`, `benches/stand_ins.sp` | the swap bench and its behavioural stand-ins, never in the product |
| `measure/` | the C++ measurement library, its command-line tool and its Catch2 tests |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review, design failures, port list, device tables and plots |
| `runs/` | recorded runs: swap steps, CPU time of the loop legs, CI time |
| `tests/cases/` | small inputs that the tests read |

## Plots

`tools/plots.sh` draws these from the last tt runs of the ring and loop benches.

![Ring tuning at tt](doc/plots/tuning.png)

![Lock transient of both legs at tt](doc/plots/lock.png)
