# Settling of the vctrl preset

vctrl_preset now drives vc1 as well as vcp, from the same tap of its resistor string. Before, it drove
vcp alone through about 2.2 kOhm, and C1 followed through R1 with a time constant of about 290 ns at
tt and 420 ns at ss, so a count made soon after a preset change read about one count high. The
sequencer counts about 0.1 us after a preset change, and the filter must be within half a count by then.

## Circuit

| Part | Before | Now |
|---|---|---|
| String, resistors alone at res_scale 1 | 4048 Ohm | 1100 Ohm |
| End switches | lvt l20, 36 fins (p) and 24 fins (n), about 10% of the string | lvt l20, 480 and 360 fins, about 3% |
| Switches to vcp | rvt l40, 12 fins | unchanged |
| Switches to vc1 | none | lvt l20, 48 fins |
| Off state | string floats near vdd on the end switches' leakage | 100 kOhm from each end to its rail holds the string near half supply |

While a code is set the string draws about 620 uA at 0.7 V. The off-state hold draws about 3.5 uA.

## Tolerance

Half a count is 1/128 of the frequency. The steepest Kvco/f above the mid preset in the ring's finer
sweep is 1.29 per volt (band 16, ss, -20 C, near 0.375 V, `runs/ring.md`), so half a count is 6.06 mV
of vctrl. The deck uses that value at every condition.

## Testbench

`benches/preset_settle.sp` holds vctrl_preset, the disabled pump (pump_en low, up and dn low, trim 8),
cp_bias, loop_filter and the ring's vctrl gate load, as `benches/preset_check.sp` does. Static inputs
go through 10 kOhm, and the preset code changes at 20 ns with a 100 ps edge at its source.

- above: code off, filter at the nominal mid preset (0.325 V times vdd/0.7) plus 65 mV, code to mid.
- below: the same, 65 mV below.
- low_high: code low, filter at the nominal low preset, code to high.

vcp, vc1 and vctrl are held at the start value for the operating point and released at 5 ns. The final
value is the output of a second preset block held at the final code. The settling time runs from the
code edge until vctrl stays within 6.06 mV of the final value. The tap sag is the largest move of a
tap from its final value from 2 ns after the code edge, while C1 draws its charge through the string.

`make preset-settle` runs the preset block of `tools/crossings.sh` (`BLOCKS=vctrl_preset`) at the
conditions below, which runs `benches/preset_check.sp` and the three cases of the settling deck.

## Results

Runs of 2026-12-22, FARM_NGSPICE=1, `make preset-settle` (folder `build/preset_settle`), on the
committed block with the 100 kOhm off-state hold. Conditions as in `tools/crossings.sh` (ss_cold is
ss at -20 C, ff_hot is ff at 105 C). Limit 100 ns for settling, +-5% for the span.

| Condition | Settle above (ns) | Settle below (ns) | Settle low to high (ns) | Tap sag above (mV) | Tap sag below (mV) | Tap sag low to high (mV) | Low (V) | Mid (V) | High (V) | Span error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 42.7 | 43.3 | 59.0 | 35.7 | 41.1 | 88.7 | 0.250 | 0.325 | 0.400 | 0.27% |
| ss | 65.5 | 65.0 | 88.6 | 35.0 | 40.0 | 82.7 | 0.237 | 0.308 | 0.379 | -0.26% |
| ff | 25.9 | 27.0 | 36.6 | 34.7 | 40.5 | 90.4 | 0.262 | 0.341 | 0.420 | 0.43% |
| tt_cold | 43.2 | 43.5 | 59.5 | 35.7 | 41.2 | 88.9 | 0.250 | 0.325 | 0.400 | 0.46% |
| tt_hot | 42.3 | 43.0 | 58.4 | 35.9 | 40.9 | 88.4 | 0.250 | 0.325 | 0.400 | -0.06% |
| ss_cold | 70.0 | 68.0 | 93.7 | 33.5 | 39.9 | 81.8 | 0.237 | 0.308 | 0.380 | 0.34% |
| ff_hot | 26.0 | 27.2 | 36.7 | 34.2 | 40.1 | 89.0 | 0.263 | 0.341 | 0.420 | -0.04% |
| ff_hot_low_vdd | 27.9 | 28.8 | 38.2 | 32.4 | 38.2 | 76.5 | 0.238 | 0.309 | 0.380 | -0.25% |
| ss_low_passives | 34.0 | 34.7 | 47.3 | 26.9 | 33.4 | 64.5 | 0.238 | 0.308 | 0.378 | -1.80% |
| ff_high_passives | 53.5 | 54.1 | 73.5 | 43.8 | 47.3 | 111.0 | 0.261 | 0.341 | 0.421 | 1.26% |

- Every settling time is within 100 ns. The slowest is the low to high case at ss, -20 C (93.7 ns),
  where the lvt switches are weakest, so it has the least margin.
- vctrl ended within 0.7 uV of the final value in every run (420 ns).
- The taps move by 40 to 75% of the filter's start error at the first instant, since the string's own
  resistance is comparable to the switches'. Only the selected tap drives the filter, and it returns
  with the filter, so this costs settling time but no final error.
- The span meets +-5% at every condition, with the worst at ss_low_passives (-1.80%, against -6.83%
  before).

## Leakage into the filter

`benches/filter_leakage.sp` at 105 C with the code off, the pump enabled and idle, and vcp, the kick
node (vc1) and vctrl held by sources. The preset's vc1 port is on the kick node. Runs of 2026-12-22,
FARM_NGSPICE=1, at ss and at ff with TEMP=105. The 0.20 and 0.45 V rows change the held voltage in a
copy of the deck. Currents into the held nodes in nA.

| Corner | Held at | Into vcp | Into vc1 | Into vctrl | Total |
|---|---|---|---|---|---|
| ss, before | 0.35 V | 3.38 | 2.16 | -0.07 | 5.47 |
| ss | 0.20 V | 0.00 | 2.67 | -0.01 | 2.66 |
| ss | 0.35 V | -0.02 | 2.13 | -0.07 | 2.04 |
| ss | 0.45 V | -0.03 | 1.51 | -0.20 | 1.28 |
| ff, 105 C, before | 0.35 V | 2.66 | 3.37 | -0.07 | 5.96 |
| ff, 105 C | 0.20 V | -0.01 | 4.43 | -0.01 | 4.41 |
| ff, 105 C | 0.35 V | -0.05 | 3.29 | -0.07 | 3.17 |
| ff, 105 C | 0.45 V | -0.11 | 2.88 | -0.20 | 2.57 |

The current into vc1 is the pump's own kick path with the preset's part near zero. The total stays
under the 10 nA budget. With the code off the string sat at 0.378 V (ss) and 0.406 V (ff).

These runs are of the kick's switch design of 2026-12-22, before the kick moved to a capacitor. The
same deck on the design of 2026-12-23 gives -28 pA into vc1 at ss (model bench record,
`runs/model_bench.md`); the table above was not rerun.

## Pump bench

`signoff sim signoff/ashvel.toml pump --corner tt` on 2026-12-22, FARM_NGSPICE=1, after `make build`,
with the committed block. The preset switches' leakage is part of the static error.

| Figure | Before (fresh-clone CI of 2026-12-22 at 03:34) | Now |
|---|---|---|
| static_phase_error_ps | 5.86 | 5.93 |
| phase_error_mean_ps | | -0.69 |
| phase_error_sigma_ps | | 1.75 |

The static error moved by 0.07 ps. The run took 538 CPU s on the shared machine. ss and ff were not run.

## Not run

- Mismatch seeds on the string, and double wire load.
- A hop through the whole loop with the new preset (the loop bench starts from held filter nodes).
