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

SIGNOFF_RESULTS_TABLE

Figures come from the schematic (no layout is drawn on ASAP7). Jitter, bandwidth, phase margin and hop
time come from the loop model, which is not built yet, so those rows are open.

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
