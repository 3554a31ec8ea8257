# Crossings of the specification's ranges

The corners pair slow models with a low supply, heat and high passives, and fast models with a high
supply, cold and low passives. The specification's ranges also allow the crossings in between, so
each block's shortest bench is run once at four of them before the corners count as closed. These
runs are outside CI and are recorded here, misses included.

| Condition | Models | Supply | Temperature | res_scale, cap_scale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -20 C | 1.2 |
| ff_hot_low_vdd | ff | 0.665 V | 105 C | 0.8 |
| ss_low_passives | ss | 0.665 V | 105 C | 0.8 |
| ff_high_passives | ff | 0.735 V | -20 C | 1.2 |

wire_scale is 1 throughout. Every figure below is from the schematic.

## How the runs are made

`make crossings` calls `tools/crossings.sh build/crossings`, which writes each run into
`build/crossings/CONDITION/BLOCK`. The corner header comes from `tools/corner_env.sh`, whose corner
values are overridden through VDD, TEMP, RES_SCALE and CAP_SCALE. Two conditions run side by side,
each one bench at a time, and the balance sweep and the power-up script, which run two ngspice
processes of their own, follow one at a time.

| Block | Bench | Figures and budget |
|---|---|---|
| ring_vco | `benches/ring` | two_band_low_ghz at most 4.0, two_band_high_ghz at least 7.5, fine range at least 2.5 band steps |
| ring_vco | band 0 at 0.45 V, the ring bench's circuit | the ring's highest frequency, for the divider |
| injector | `benches/injector.sp` near 6 GHz | pulse width 20 to 35 ps, beta 0.2 to 0.4 |
| ref_buffer, out_buffer | `benches/buffer_check.sp` near 7.5 GHz | edges 15 to 30 ps, duty at clk_out 50 +- 4% |
| ref_delay | both decks above | path mismatch m (replica delay less the real path at e = 0) within +-4 ps |
| tspc23, divider, retimer | `benches/divider.sp` | ratio right for N = 16, 24, 25, 30, 31, cell 1 toggles to 1.2 times the ring's highest frequency, setup margin at least 20% of 133.3 ps |
| pfd | `benches/pump_check.sp` | reset pulse 25 to 45 ps, vcp rises with div late and falls with div early |
| loop_filter | `benches/kick_check.sp` from vctrl 0.20, 0.325 and 0.45 V | the kick lowers vctrl, the release gives back 0.9 to 1.1 of it, no overshoot, offset -0.07 to -0.15% |
| charge_pump | `benches/filter_leakage.sp` at the condition's temperature | current into vcp and the kick node at most 10 nA |
| charge_pump, pfd | `tools/pump_balance.sh` at 0.20, 0.325 and 0.45 V | balance point under 2 ps, up/down mismatch at most 2%, leakage at most 10 nA at 105 C, reset pulse as above |
| cp_bias | DC sweep of the balance script, `tools/powerup.sh` at 0.45 V and the slow ramp | Icp R1 within +-10% of 110 mV, Icp within 2% of its final value within 256 ns of bias_en |
| vctrl_preset | `benches/preset_check.sp`, `benches/preset_settle.sp` | high minus low within +-5% of 0.15 V times vdd/0.7, vctrl within half a count (6.06 mV) of the final value within 100 ns of a preset change |

- The injector and buffer decks take the band and vctrl of the tuning row nearest 6.0 GHz (among the
  three presets) and 7.5 GHz (any point) from the same condition's ring bench run.
- The ring's highest frequency is band 0 at 0.45 V. It is taken from one ten-period run of the ring
  bench's circuit at a 1 ps step.
- The kick is also given as a frequency offset, from its step at 0.325 V and the chord of the 6 GHz
  band between the mid and high presets. Negative is a slower ring. The band is the tuning row that the
  injector deck takes, so the kick needs the same condition's ring run but not the injector's.
- `tools/powerup.sh` is called once for each supply and passive spread, with `POWERUP_CASES` naming the
  models and temperatures of the crossings that share it, at vcp 0.45 V (where the down current settles
  last) and with the slow ramp at 0.325 V.
- A run that fails or stops early is reported as failed, and the figures it did print are kept.
  The script exits with 2 after such a run, and with 1 when a figure misses its budget.
  `JUDGE_ONLY=1` prints the table again from the run folder, and `BLOCKS` reruns a subset.

## Results

Runs of 2026-12-21 on the circuits of commit "Pump matching: 8-unit replica, 4-fin l160 sources, 8-unit
dump follower, slew aid; l160 bias mirrors; rvt l40 preset switches against leakage". They were made in
parts: `BLOCKS="ring_vco ring_top injector ref_buffer divider vctrl_preset" tools/crossings.sh
build/crossings`, then `BLOCKS="pfd kick charge_pump cp_bias" tools/crossings.sh build/crossings_b`,
and ss_cold's chain once more after a run of one block had removed its other folders (fixed in the
script). The block below is the script's own judgement (`JUDGE_ONLY=1`) over the two folders merged.
Earlier crossing runs of 2026-12-20, on the pump before its matching changes, were not kept.

```
ss_cold            ref_buffer    run                                  none  finishes                   failed
ss_cold            ring_vco      two_band_low_ghz                 3.437500  at most 4.0                met
ss_cold            ring_vco      two_band_high_ghz                8.307800  at least 7.5               met
ss_cold            ring_vco      fine_range_steps_min                 3.51  at least 2.5               met
ss_cold            injector      ring_frequency_ghz                6.05418  near 6.0                   band 8, 0.30875 V
ss_cold            injector      pulse_width_ps                    68.8331  20 to 35                   missed
ss_cold            injector      beta                               0.6878  0.2 to 0.4                 missed
ss_cold            ref_buffer    inj_rise_ps                         55.21  15 to 30                   missed
ss_cold            ref_buffer    inj_fall_ps                          none  15 to 30                   failed
ss_cold            ref_buffer    pfd_rise_ps                         58.65  15 to 30                   missed
ss_cold            ref_buffer    pfd_fall_ps                          none  15 to 30                   failed
ss_cold            ref_delay     path_mismatch_ps                    33.22  within +-4                 missed
ss_cold            out_buffer    ring_frequency_ghz           7.506437e+00  near 7.5                   band 7, 0.45000 V
ss_cold            out_buffer    duty_pct                     5.037420e+01  46 to 54                   met
ss_cold            divider       divide_ratio_16                        16  exactly 16                 met
ss_cold            divider       divide_ratio_24                        24  exactly 24                 met
ss_cold            divider       divide_ratio_25                        25  exactly 25                 met
ss_cold            divider       divide_ratio_30                        30  exactly 30                 met
ss_cold            divider       divide_ratio_31                        31  exactly 31                 met
ss_cold            divider       divide_ratio_31_at_4ghz                31  exactly 31                 met
ss_cold            tspc23        cell1_fmax_ghz                       20.5  at least 13.51             met
ss_cold            retimer       setup_margin_pct                  36.4583  at least 20                met
ss_cold            pfd           reset_pulse_ps                      38.71  25 to 45                   met
ss_cold            pfd           vcp_step_late                 1.58768e-04  rises                      met
ss_cold            pfd           vcp_step_early               -1.62196e-04  falls                      met
ss_cold            loop_filter   kick_step_mv                       0.9515  rises                      met
ss_cold            loop_filter   kick_peak_over_final_mv            0.0221  no overshoot               recorded
ss_cold            loop_filter   kick_offset_pct                     0.108  about 0.1                  band 8, mid to high
ss_cold            vctrl_preset  preset_low_v                     0.235295  ratio of vdd               error -0.928421%
ss_cold            vctrl_preset  preset_mid_v                     0.307141  ratio of vdd               error -0.521134%
ss_cold            vctrl_preset  preset_high_v                    0.378986  ratio of vdd               error -0.266842%
ss_cold            vctrl_preset  span_error_pct                   0.835789  within +-5                 met
ss_cold            charge_pump   balance_worst_ps                     0.43  under 2                    met
ss_cold            pfd           reset_pulse_balance_low_ps           38.9  25 to 45                   met
ss_cold            pfd           reset_pulse_balance_high_ps          38.9  25 to 45                   met
ss_cold            charge_pump   mismatch_pct                         0.13  at most 2                  met
ss_cold            charge_pump   leakage_105c_na                     0.022  at most 10                 met
ss_cold            cp_bias       icp_r1_mv                           108.4  99 to 121                  met
ss_cold            cp_bias       powerup_settle_ns                  153.00  0 to 256                   met
ss_cold            cp_bias       powerup_complaints                      0  none                       met
ff_hot_low_vdd     ring_vco      two_band_low_ghz                 3.394300  at most 4.0                met
ff_hot_low_vdd     ring_vco      two_band_high_ghz                8.601700  at least 7.5               met
ff_hot_low_vdd     ring_vco      fine_range_steps_min                 3.59  at least 2.5               met
ff_hot_low_vdd     injector      ring_frequency_ghz                6.02072  near 6.0                   band 12, 0.38000 V
ff_hot_low_vdd     injector      pulse_width_ps                    14.1154  20 to 35                   missed
ff_hot_low_vdd     injector      beta                               0.3507  0.2 to 0.4                 met
ff_hot_low_vdd     ref_buffer    inj_rise_ps                         11.33  15 to 30                   missed
ff_hot_low_vdd     ref_buffer    inj_fall_ps                         10.76  15 to 30                   missed
ff_hot_low_vdd     ref_buffer    pfd_rise_ps                         11.65  15 to 30                   missed
ff_hot_low_vdd     ref_buffer    pfd_fall_ps                         10.64  15 to 30                   missed
ff_hot_low_vdd     ref_delay     path_mismatch_ps                    -7.98  within +-4                 missed
ff_hot_low_vdd     out_buffer    ring_frequency_ghz           7.486935e+00  near 7.5                   band 5, 0.23750 V
ff_hot_low_vdd     out_buffer    duty_pct                     4.992214e+01  46 to 54                   met
ff_hot_low_vdd     divider       divide_ratio_16                        16  exactly 16                 met
ff_hot_low_vdd     divider       divide_ratio_24                        24  exactly 24                 met
ff_hot_low_vdd     divider       divide_ratio_25                        25  exactly 25                 met
ff_hot_low_vdd     divider       divide_ratio_30                        30  exactly 30                 met
ff_hot_low_vdd     divider       divide_ratio_31                        31  exactly 31                 met
ff_hot_low_vdd     divider       divide_ratio_31_at_4ghz                31  exactly 31                 met
ff_hot_low_vdd     tspc23        cell1_fmax_ghz                       32.5  at least 14.88             met
ff_hot_low_vdd     retimer       setup_margin_pct                   46.875  at least 20                met
ff_hot_low_vdd     pfd           reset_pulse_ps                      31.18  25 to 45                   met
ff_hot_low_vdd     pfd           vcp_step_late                 2.15606e-04  rises                      met
ff_hot_low_vdd     pfd           vcp_step_early               -2.07399e-04  falls                      met
ff_hot_low_vdd     loop_filter   kick_step_mv                        1.145  rises                      met
ff_hot_low_vdd     loop_filter   kick_peak_over_final_mv             0.002  no overshoot               recorded
ff_hot_low_vdd     loop_filter   kick_offset_pct                     0.124  about 0.1                  band 12, mid to high
ff_hot_low_vdd     vctrl_preset  preset_low_v                     0.238302  ratio of vdd               error 0.337684%
ff_hot_low_vdd     vctrl_preset  preset_mid_v                     0.308633  ratio of vdd               error -0.0378947%
ff_hot_low_vdd     vctrl_preset  preset_high_v                    0.378963  ratio of vdd               error -0.272895%
ff_hot_low_vdd     vctrl_preset  span_error_pct                   -1.29053  within +-5                 met
ff_hot_low_vdd     charge_pump   balance_worst_ps                     0.57  under 2                    met
ff_hot_low_vdd     pfd           reset_pulse_balance_low_ps           31.4  25 to 45                   met
ff_hot_low_vdd     pfd           reset_pulse_balance_high_ps          31.4  25 to 45                   met
ff_hot_low_vdd     charge_pump   mismatch_pct                         0.77  at most 2                  met
ff_hot_low_vdd     charge_pump   leakage_105c_na                     0.018  at most 10                 met
ff_hot_low_vdd     cp_bias       icp_r1_mv                           103.8  99 to 121                  met
ff_hot_low_vdd     cp_bias       powerup_settle_ns                   30.00  0 to 256                   met
ff_hot_low_vdd     cp_bias       powerup_complaints                      2  none                       missed
ss_low_passives    ring_vco      two_band_low_ghz                 3.456900  at most 4.0                met
ss_low_passives    ring_vco      two_band_high_ghz                8.300700  at least 7.5               met
ss_low_passives    ring_vco      fine_range_steps_min                 3.20  at least 2.5               met
ss_low_passives    injector      ring_frequency_ghz                5.94651  near 6.0                   band 8, 0.38000 V
ss_low_passives    injector      pulse_width_ps                    25.2097  20 to 35                   met
ss_low_passives    injector      beta                               0.3513  0.2 to 0.4                 met
ss_low_passives    ref_buffer    inj_rise_ps                         16.21  15 to 30                   met
ss_low_passives    ref_buffer    inj_fall_ps                         17.65  15 to 30                   met
ss_low_passives    ref_buffer    pfd_rise_ps                         16.72  15 to 30                   met
ss_low_passives    ref_buffer    pfd_fall_ps                         17.48  15 to 30                   met
ss_low_passives    ref_delay     path_mismatch_ps                    -5.88  within +-4                 missed
ss_low_passives    out_buffer    ring_frequency_ghz           7.413393e+00  near 7.5                   band 5, 0.45000 V
ss_low_passives    out_buffer    duty_pct                     4.935022e+01  46 to 54                   met
ss_low_passives    divider       divide_ratio_16                        16  exactly 16                 met
ss_low_passives    divider       divide_ratio_24                        24  exactly 24                 met
ss_low_passives    divider       divide_ratio_25                        25  exactly 25                 met
ss_low_passives    divider       divide_ratio_30                        30  exactly 30                 met
ss_low_passives    divider       divide_ratio_31                        31  exactly 31                 met
ss_low_passives    divider       divide_ratio_31_at_4ghz                31  exactly 31                 met
ss_low_passives    tspc23        cell1_fmax_ghz                      23.25  at least 12.03             met
ss_low_passives    retimer       setup_margin_pct                  38.5417  at least 20                met
ss_low_passives    pfd           reset_pulse_ps                      40.24  25 to 45                   met
ss_low_passives    pfd           vcp_step_late                 2.19014e-04  rises                      met
ss_low_passives    pfd           vcp_step_early               -2.33210e-04  falls                      met
ss_low_passives    loop_filter   kick_step_mv                       1.1276  rises                      met
ss_low_passives    loop_filter   kick_peak_over_final_mv            0.0044  no overshoot               recorded
ss_low_passives    loop_filter   kick_offset_pct                     0.121  about 0.1                  band 8, mid to high
ss_low_passives    vctrl_preset  preset_low_v                     0.241785  ratio of vdd               error 1.80421%
ss_low_passives    vctrl_preset  preset_mid_v                      0.30817  ratio of vdd               error -0.187854%
ss_low_passives    vctrl_preset  preset_high_v                    0.374553  ratio of vdd               error -1.43342%
ss_low_passives    vctrl_preset  span_error_pct                   -6.82947  within +-5                 missed
ss_low_passives    charge_pump   balance_worst_ps                     1.09  under 2                    met
ss_low_passives    pfd           reset_pulse_balance_low_ps           40.5  25 to 45                   met
ss_low_passives    pfd           reset_pulse_balance_high_ps          40.5  25 to 45                   met
ss_low_passives    charge_pump   mismatch_pct                         2.24  at most 2                  missed
ss_low_passives    charge_pump   leakage_105c_na                     0.056  at most 10                 met
ss_low_passives    cp_bias       icp_r1_mv                           110.3  99 to 121                  met
ss_low_passives    cp_bias       powerup_settle_ns                   65.80  0 to 256                   met
ss_low_passives    cp_bias       powerup_complaints                      1  none                       missed
ff_high_passives   ring_vco      two_band_low_ghz                 3.495800  at most 4.0                met
ff_high_passives   ring_vco      two_band_high_ghz                8.515800  at least 7.5               met
ff_high_passives   ring_vco      fine_range_steps_min                 3.97  at least 2.5               met
ff_high_passives   injector      ring_frequency_ghz                6.03027  near 6.0                   band 15, 0.34125 V
ff_high_passives   injector      pulse_width_ps                    25.3508  20 to 35                   met
ff_high_passives   injector      beta                               0.4490  0.2 to 0.4                 missed
ff_high_passives   ref_buffer    inj_rise_ps                         22.68  15 to 30                   met
ff_high_passives   ref_buffer    inj_fall_ps                         26.16  15 to 30                   met
ff_high_passives   ref_buffer    pfd_rise_ps                         24.29  15 to 30                   met
ff_high_passives   ref_buffer    pfd_fall_ps                         25.90  15 to 30                   met
ff_high_passives   ref_delay     path_mismatch_ps                     2.99  within +-4                 met
ff_high_passives   out_buffer    ring_frequency_ghz           7.526493e+00  near 7.5                   band 12, 0.42000 V
ff_high_passives   out_buffer    duty_pct                     5.207882e+01  46 to 54                   met
ff_high_passives   divider       divide_ratio_16                        16  exactly 16                 met
ff_high_passives   divider       divide_ratio_24                        24  exactly 24                 met
ff_high_passives   divider       divide_ratio_25                        25  exactly 25                 met
ff_high_passives   divider       divide_ratio_30                        30  exactly 30                 met
ff_high_passives   divider       divide_ratio_31                        31  exactly 31                 met
ff_high_passives   divider       divide_ratio_31_at_4ghz                31  exactly 31                 met
ff_high_passives   tspc23        cell1_fmax_ghz                      33.25  at least 18.33             met
ff_high_passives   retimer       setup_margin_pct                  47.9167  at least 20                met
ff_high_passives   pfd           reset_pulse_ps                      27.79  25 to 45                   met
ff_high_passives   pfd           vcp_step_late                 1.63995e-04  rises                      met
ff_high_passives   pfd           vcp_step_early               -1.50248e-04  falls                      met
ff_high_passives   loop_filter   kick_step_mv                       1.2216  rises                      met
ff_high_passives   loop_filter   kick_peak_over_final_mv            0.0339  no overshoot               recorded
ff_high_passives   loop_filter   kick_offset_pct                     0.148  about 0.1                  band 15, mid to high
ff_high_passives   vctrl_preset  preset_low_v                      0.25693  ratio of vdd               error -2.1219%
ff_high_passives   vctrl_preset  preset_mid_v                     0.339094  ratio of vdd               error -0.631795%
ff_high_passives   vctrl_preset  preset_high_v                    0.421258  ratio of vdd               error 0.299524%
ff_high_passives   vctrl_preset  span_error_pct                    4.33524  within +-5                 met
ff_high_passives   charge_pump   balance_worst_ps                     0.34  under 2                    met
ff_high_passives   pfd           reset_pulse_balance_low_ps           28.1  25 to 45                   met
ff_high_passives   pfd           reset_pulse_balance_high_ps          28.1  25 to 45                   met
ff_high_passives   charge_pump   mismatch_pct                         0.05  at most 2                  met
ff_high_passives   charge_pump   leakage_105c_na                     0.027  at most 10                 met
ff_high_passives   cp_bias       icp_r1_mv                           106.7  99 to 121                  met
ff_high_passives   cp_bias       powerup_settle_ns                   33.00  0 to 256                   met
ff_high_passives   cp_bias       powerup_complaints                      0  none                       met
```

## Misses

Every miss below stands in `signoff/pending` under the row named; none was mended in this session.

| Condition | Block | Figure | Budget | Row in pending |
|---|---|---|---|---|
| ss_cold | ref_buffer | edges 55 to 59 ps, falling edge not measured | 15 to 30 ps | crossing_ref_buffer |
| ss_cold | injector | pulse 68.8 ps, beta 0.688 | 20 to 35 ps, 0.2 to 0.4 | crossing_ref_buffer |
| ss_cold | ref_delay | path mismatch m 33.2 ps | within +-4 ps | crossing_ref_buffer |
| ff_hot_low_vdd | ref_buffer | edges 10.6 to 11.7 ps | 15 to 30 ps | crossing_ref_buffer |
| ff_hot_low_vdd | injector | pulse 14.1 ps | 20 to 35 ps | crossing_ref_buffer |
| ff_hot_low_vdd | ref_delay | path mismatch m -8.0 ps | within +-4 ps | crossing_ref_buffer |
| ss_low_passives | ref_delay | path mismatch m -5.9 ps | within +-4 ps | crossing_ref_buffer |
| ff_high_passives | injector | beta 0.449 | 0.2 to 0.4 | crossing_ref_buffer |
| ss_low_passives | vctrl_preset | span error -6.8% | within +-5% | crossing_preset_span |
| ss_low_passives | charge_pump | up/down mismatch 2.24% | at most 2% | crossing_pump_mismatch |
| ff_hot_low_vdd | cp_bias | Icp R1 97.4 mV at vcp 0.45 V (up and down), power-up | 99 to 121 mV | crossing_pump_mismatch |
| ss_low_passives | cp_bias | Icp R1 98.8 mV at vcp 0.45 V (down), power-up | 99 to 121 mV | crossing_pump_mismatch |

- The reference buffer's starved sources are biased by resistor dividers of the supply, so their
  current follows the threshold: at ss and -20 C with 0.665 V the gate drive sits near the slvt
  threshold and the edges slow to 55 ps, at ff and 105 C they speed to 11 ps. The injector's pulse and
  the path mismatch m follow those edges. A bias from a constant current (as cp_bias gives the pump)
  is the fix this needs; it changes ref_buffer, the injector's timing and ref_delay together.
- The preset string's end switches (lvt, about 210 and 240 Ohm) do not scale with res_scale, so with
  the string at 0.8 and ss at 105 C the taps move towards the middle.
- The pump's sources lose headroom at the window's ends at 0.665 V and 105 C: the down legs at vcp
  0.20 V (mismatch 2.24% at ss with res_scale 0.8), and the up and down legs at 0.45 V, where Icp R1
  falls to 97.4 mV at ff and 98.8 mV at ss with res_scale 0.8. Power-up settling met 256 ns at every
  crossing (worst 153.0 ns at ss_cold), and the slow ramp reached the fast ramp's currents.

## The pump with its sources at l320

After the pump's sources, replica and the pbias diode moved to 8 fins at l320 a unit (the third
matching attempt of the pump bench record), the pump and bias runs were made again, on 2026-12-21
beside a fresh-clone CI run: `BLOCKS="charge_pump cp_bias" tools/crossings.sh build/crossings_e`. The
script ends with "at least one run failed or stopped early", because the blocks left out count as not
run. The pump and bias figures:

| Condition | Balance worst | Up/down mismatch | Leakage at 105 C | Icp R1, worst | Power-up settling | Power-up complaints |
|---|---|---|---|---|---|---|
| ss_cold | 0.37 ps | 0.09% | 0.023 nA | 108.6 mV | 152.5 ns | none |
| ff_hot_low_vdd | 0.74 ps | 0.59% | 0.019 nA | 104.0 mV at 0.325 V; 98.1 mV at 0.45 V | 30.0 ns | 2 |
| ss_low_passives | 1.54 ps | 1.78% | 0.058 nA | 111.2 mV | 65.5 ns | none |
| ff_high_passives | 0.35 ps | 0.04% | 0.027 nA | 106.9 mV | 36.0 ns | none |

The up/down mismatch at ss_low_passives is now met (1.78% against 2.24%), and so is Icp R1 there. At
ff_hot_low_vdd the up and down currents at vcp 0.45 V give Icp R1 98.1 and 98.0 mV against 99 mV (97.4
mV before), which are the script's two complaints. That case stays in `signoff/pending`
(crossing_pump_mismatch). CPU: 640 to 716 s a condition for the pump, 2230 to 4474 s a supply and
passive setting for the power-up runs, on the loaded machine.

## Runs that failed

- ss_cold, ref_buffer: the deck stopped on its falling-edge measures, because the falling edges at the
  injector and detector outputs did not cross within the window (the rising edges took 55 and 59 ps).
  Its other figures were kept. Listed under crossing_ref_buffer.
- ss_cold, vctrl_preset, first run: no operating point. The deck solved one with no preset code set,
  where vcp hangs on leakage alone, which with the rvt l40 switches did not solve at ss and -20 C. The
  deck now reads the supply from its parameter, and the rerun met its budget (span error 0.84%).

## CPU time

CPU seconds of each block run, from the script (12 to 16 ngspice processes on 8 cores):

```
condition              ring_vco     ring_top     injector   ref_buffer      divider          pfd         kick vctrl_preset  charge_pump
ss_cold                   369.5         10.8        181.4         21.2       1019.4         97.4         76.5          3.5        605.1
ff_hot_low_vdd            450.4         10.2        222.5         35.7       1528.0         96.1         68.2          3.0        599.5
ss_low_passives           376.4         11.1        286.9         32.6       1477.1         99.4         75.1          4.2        526.7
ff_high_passives          516.6         12.9        289.7         32.8       1738.1         94.0         75.5          5.1        499.9
powerup_0.665V_res0.8       4143.1
powerup_0.665V_res1.2       1576.3
powerup_0.735V_res1.2       1698.2
```

## Not run

- Mismatch seeds, double wire load and the loop bench at the crossings.
- tt models at the crossings, and ss or ff models at 0.7 V.
- The balance sweep at 0.25, 0.30 and 0.40 V, and the power-up at vcp 0.20 V, at the crossings.

## Reference path on a cp_bias rail (2026-12-22)

These runs are of commit c9ff8b0. In it, the starved sources of ref_buffer and the injector's delay
stage mirror a cp_bias leg, the injector has 100 fins, and ref_delay is a 1/32 copy of ring stages 1
and 2 on vctrl and the band code. That commit was first reverted, because its fresh-clone CI stopped in
the loop bench at ss, and was then brought back unchanged once the cause was found in the measurement
(a start-up pulse on ref_pfd counted as a reference edge, doc/failures.rst). The reference path in the
design is that commit's, so these figures are the design's. The figures of the sections above, for
ref_buffer, the injector and ref_delay, are of the path that hung on resistor dividers and stand only
as its record. They were made with
`FARM_NGSPICE=1 CROSSINGS_JOBS=5 BLOCKS="ring_vco injector ref_buffer" tools/crossings.sh build/crossings`
on the four crossings and on tt, ss, ff, tt_cold, tt_hot and ff_hot (the corners and their other
temperature end), and judged with `JUDGE_ONLY=1`. m comes from the injector bench, as the replica's
output against div_pfd at e = 0 in the same run, near 6.0 GHz (N = 24) and at the tuning points
nearest 4.0 and 7.5 GHz (N = 16 and 30). Blocks that were not run are left out.

```
ss_cold            ring_vco      two_band_low_ghz                 3.438100  at most 4.0                met
ss_cold            ring_vco      two_band_high_ghz                8.313200  at least 7.5               met
ss_cold            ring_vco      fine_range_steps_min                 3.51  at least 2.5               met
ss_cold            injector      ring_frequency_ghz                6.05741  near 6.0                   band 8, 0.30875 V
ss_cold            injector      pulse_width_ps                    31.5824  20 to 35                   met
ss_cold            injector      beta                               0.3260  0.2 to 0.4                 met
ss_cold            ref_buffer    inj_rise_ps                         23.16  15 to 30                   met
ss_cold            ref_buffer    inj_fall_ps                         23.14  15 to 30                   met
ss_cold            ref_buffer    pfd_rise_ps                         25.41  15 to 30                   met
ss_cold            ref_buffer    pfd_fall_ps                         24.90  15 to 30                   met
ss_cold            ref_delay     path_mismatch_ps                     1.44  within +-4                 met
ss_cold            ref_delay     path_mismatch_n16_ps                -0.99  recorded                   at 3.99162 GHz
ss_cold            ref_delay     path_mismatch_n30_ps                 0.39  recorded                   at 7.50176 GHz
ff_hot_low_vdd     ring_vco      two_band_low_ghz                 3.394700  at most 4.0                met
ff_hot_low_vdd     ring_vco      two_band_high_ghz                8.603300  at least 7.5               met
ff_hot_low_vdd     ring_vco      fine_range_steps_min                 3.59  at least 2.5               met
ff_hot_low_vdd     injector      ring_frequency_ghz                6.02312  near 6.0                   band 12, 0.38000 V
ff_hot_low_vdd     injector      pulse_width_ps                    21.9989  20 to 35                   met
ff_hot_low_vdd     injector      beta                               0.3554  0.2 to 0.4                 met
ff_hot_low_vdd     ref_buffer    inj_rise_ps                         18.82  15 to 30                   met
ff_hot_low_vdd     ref_buffer    inj_fall_ps                         19.80  15 to 30                   met
ff_hot_low_vdd     ref_buffer    pfd_rise_ps                         20.92  15 to 30                   met
ff_hot_low_vdd     ref_buffer    pfd_fall_ps                         21.48  15 to 30                   met
ff_hot_low_vdd     ref_delay     path_mismatch_ps                    -0.12  within +-4                 met
ff_hot_low_vdd     ref_delay     path_mismatch_n16_ps                -1.01  recorded                   at 3.99883 GHz
ff_hot_low_vdd     ref_delay     path_mismatch_n30_ps                 0.75  recorded                   at 7.48352 GHz
ss_low_passives    ring_vco      two_band_low_ghz                 3.457500  at most 4.0                met
ss_low_passives    ring_vco      two_band_high_ghz                8.306000  at least 7.5               met
ss_low_passives    ring_vco      fine_range_steps_min                 3.19  at least 2.5               met
ss_low_passives    injector      ring_frequency_ghz                5.94955  near 6.0                   band 8, 0.38000 V
ss_low_passives    injector      pulse_width_ps                    24.7904  20 to 35                   met
ss_low_passives    injector      beta                               0.3161  0.2 to 0.4                 met
ss_low_passives    ref_buffer    inj_rise_ps                         20.01  15 to 30                   met
ss_low_passives    ref_buffer    inj_fall_ps                         19.60  15 to 30                   met
ss_low_passives    ref_buffer    pfd_rise_ps                         21.85  15 to 30                   met
ss_low_passives    ref_buffer    pfd_fall_ps                         20.85  15 to 30                   met
ss_low_passives    ref_delay     path_mismatch_ps                     1.03  within +-4                 met
ss_low_passives    ref_delay     path_mismatch_n16_ps                 0.68  recorded                   at 4.00258 GHz
ss_low_passives    ref_delay     path_mismatch_n30_ps                 0.64  recorded                   at 7.40845 GHz
ff_high_passives   ring_vco      two_band_low_ghz                 3.496400  at most 4.0                met
ff_high_passives   ring_vco      two_band_high_ghz                8.513400  at least 7.5               met
ff_high_passives   ring_vco      fine_range_steps_min                 3.97  at least 2.5               met
ff_high_passives   injector      ring_frequency_ghz                6.03227  near 6.0                   band 15, 0.34125 V
ff_high_passives   injector      pulse_width_ps                     28.236  20 to 35                   met
ff_high_passives   injector      beta                               0.3810  0.2 to 0.4                 met
ff_high_passives   ref_buffer    inj_rise_ps                         24.21  15 to 30                   met
ff_high_passives   ref_buffer    inj_fall_ps                         25.54  15 to 30                   met
ff_high_passives   ref_buffer    pfd_rise_ps                         27.44  15 to 30                   met
ff_high_passives   ref_buffer    pfd_fall_ps                         28.33  15 to 30                   met
ff_high_passives   ref_delay     path_mismatch_ps                    -0.89  within +-4                 met
ff_high_passives   ref_delay     path_mismatch_n16_ps                -1.47  recorded                   at 4.00969 GHz
ff_high_passives   ref_delay     path_mismatch_n30_ps                -0.47  recorded                   at 7.53052 GHz
tt                 ring_vco      two_band_low_ghz                 3.372100  at most 4.0                met
tt                 ring_vco      two_band_high_ghz                8.382200  at least 7.5               met
tt                 ring_vco      fine_range_steps_min                 3.69  at least 2.5               met
tt                 injector      ring_frequency_ghz                6.03744  near 6.0                   band 13, 0.40000 V
tt                 injector      pulse_width_ps                    25.5666  20 to 35                   met
tt                 injector      beta                               0.3417  0.2 to 0.4                 met
tt                 ref_buffer    inj_rise_ps                         20.56  15 to 30                   met
tt                 ref_buffer    inj_fall_ps                         21.10  15 to 30                   met
tt                 ref_buffer    pfd_rise_ps                         22.83  15 to 30                   met
tt                 ref_buffer    pfd_fall_ps                         22.91  15 to 30                   met
tt                 ref_delay     path_mismatch_ps                    -0.37  within +-4                 met
tt                 ref_delay     path_mismatch_n16_ps                -1.97  recorded                   at 4.01907 GHz
tt                 ref_delay     path_mismatch_n30_ps                 0.43  recorded                   at 7.5679 GHz
ss                 ring_vco      two_band_low_ghz                 3.453200  at most 4.0                met
ss                 ring_vco      two_band_high_ghz                8.283100  at least 7.5               met
ss                 ring_vco      fine_range_steps_min                 3.21  at least 2.5               met
ss                 injector      ring_frequency_ghz                6.08784  near 6.0                   band 6, 0.30875 V
ss                 injector      pulse_width_ps                    33.0144  20 to 35                   met
ss                 injector      beta                               0.3224  0.2 to 0.4                 met
ss                 ref_buffer    inj_rise_ps                         26.37  15 to 30                   met
ss                 ref_buffer    inj_fall_ps                         27.21  15 to 30                   met
ss                 ref_buffer    pfd_rise_ps                         28.84  15 to 30                   met
ss                 ref_buffer    pfd_fall_ps                         29.11  15 to 30                   met
ss                 ref_delay     path_mismatch_ps                     1.91  within +-4                 met
ss                 ref_delay     path_mismatch_n16_ps                 1.37  recorded                   at 3.99691 GHz
ss                 ref_delay     path_mismatch_n30_ps                 1.26  recorded                   at 7.39055 GHz
ff                 ring_vco      two_band_low_ghz                 3.498200  at most 4.0                met
ff                 ring_vco      two_band_high_ghz                8.525600  at least 7.5               met
ff                 ring_vco      fine_range_steps_min                 3.97  at least 2.5               met
ff                 injector      ring_frequency_ghz                6.03755  near 6.0                   band 15, 0.34125 V
ff                 injector      pulse_width_ps                     20.714  20 to 35                   met
ff                 injector      beta                               0.3821  0.2 to 0.4                 met
ff                 ref_buffer    inj_rise_ps                         16.39  15 to 30                   met
ff                 ref_buffer    inj_fall_ps                         16.80  15 to 30                   met
ff                 ref_buffer    pfd_rise_ps                         18.51  15 to 30                   met
ff                 ref_buffer    pfd_fall_ps                         18.52  15 to 30                   met
ff                 ref_delay     path_mismatch_ps                    -1.15  within +-4                 met
ff                 ref_delay     path_mismatch_n16_ps                -1.94  recorded                   at 4.01247 GHz
ff                 ref_delay     path_mismatch_n30_ps                -0.88  recorded                   at 7.54011 GHz
tt_cold            ring_vco      two_band_low_ghz                 3.460400  at most 4.0                met
tt_cold            ring_vco      two_band_high_ghz                8.378200  at least 7.5               met
tt_cold            ring_vco      fine_range_steps_min                 3.65  at least 2.5               met
tt_cold            injector      ring_frequency_ghz                6.02199  near 6.0                   band 11, 0.25000 V
tt_cold            injector      pulse_width_ps                    25.1576  20 to 35                   met
tt_cold            injector      beta                               0.3659  0.2 to 0.4                 met
tt_cold            ref_buffer    inj_rise_ps                         19.49  15 to 30                   met
tt_cold            ref_buffer    inj_fall_ps                         19.75  15 to 30                   met
tt_cold            ref_buffer    pfd_rise_ps                         21.69  15 to 30                   met
tt_cold            ref_buffer    pfd_fall_ps                         21.52  15 to 30                   met
tt_cold            ref_delay     path_mismatch_ps                     0.14  within +-4                 met
tt_cold            ref_delay     path_mismatch_n16_ps                -1.16  recorded                   at 4.01996 GHz
tt_cold            ref_delay     path_mismatch_n30_ps                -0.07  recorded                   at 7.56607 GHz
tt_hot             ring_vco      two_band_low_ghz                 3.412300  at most 4.0                met
tt_hot             ring_vco      two_band_high_ghz                8.215700  at least 7.5               met
tt_hot             ring_vco      fine_range_steps_min                 3.52  at least 2.5               met
tt_hot             injector      ring_frequency_ghz                5.95238  near 6.0                   band 10, 0.32500 V
tt_hot             injector      pulse_width_ps                     26.163  20 to 35                   met
tt_hot             injector      beta                               0.3552  0.2 to 0.4                 met
tt_hot             ref_buffer    inj_rise_ps                         22.20  15 to 30                   met
tt_hot             ref_buffer    inj_fall_ps                         23.49  15 to 30                   met
tt_hot             ref_buffer    pfd_rise_ps                         24.57  15 to 30                   met
tt_hot             ref_buffer    pfd_fall_ps                         25.38  15 to 30                   met
tt_hot             ref_delay     path_mismatch_ps                     0.76  within +-4                 met
tt_hot             ref_delay     path_mismatch_n16_ps                 0.43  recorded                   at 4.00704 GHz
tt_hot             ref_delay     path_mismatch_n30_ps                 0.25  recorded                   at 7.45712 GHz
ff_hot             ring_vco      two_band_low_ghz                 3.432100  at most 4.0                met
ff_hot             ring_vco      two_band_high_ghz                8.283700  at least 7.5               met
ff_hot             ring_vco      fine_range_steps_min                 3.54  at least 2.5               met
ff_hot             injector      ring_frequency_ghz                6.01453  near 6.0                   band 11, 0.26250 V
ff_hot             injector      pulse_width_ps                    21.3754  20 to 35                   met
ff_hot             injector      beta                               0.3890  0.2 to 0.4                 met
ff_hot             ref_buffer    inj_rise_ps                         18.69  15 to 30                   met
ff_hot             ref_buffer    inj_fall_ps                         20.04  15 to 30                   met
ff_hot             ref_buffer    pfd_rise_ps                         20.91  15 to 30                   met
ff_hot             ref_buffer    pfd_fall_ps                         21.89  15 to 30                   met
ff_hot             ref_delay     path_mismatch_ps                     0.12  within +-4                 met
ff_hot             ref_delay     path_mismatch_n16_ps                -0.71  recorded                   at 3.99509 GHz
ff_hot             ref_delay     path_mismatch_n30_ps                -0.24  recorded                   at 7.51823 GHz
condition              ring_vco     ring_top     injector   ref_buffer      divider          pfd         kick vctrl_preset  charge_pump
```

Loop bench runs on the same commit, outside CI, with the faster ngspice build on a loaded machine:

| Condition | Spur | Drift D | Probe beta | First-cycle shrink | Outcome |
|---|---|---|---|---|---|
| tt | -36.71 dBc | 1.91 ps | 0.383 | 0.348 (pump alone 0.000) | lock rows met |
| ss, -20 C, 0.665 V, passives 1.2 | -36.96 dBc | 1.88 ps | 0.377 | 0.366 (pump alone 0.000) | spur and acting rule met |
| ff, 105 C, 0.665 V, passives 0.8 | not measured | | 0.461 | | stopped at the fallback step pair, whose phase-model run applied no step |

## The preset on vc1, 2026-12-22

vctrl_preset drives vc1 as well as vcp, with a 1.1 kOhm string, end switches at about 3% of it and an
off-state hold at half supply (`runs/preset.md`). The block's runs now add the settling deck's three
cases (65 mV above and below the mid preset, and the low to the high preset). Run with FARM_NGSPICE=1
through `make preset-settle`, which calls `BLOCKS=vctrl_preset tools/crossings.sh build/preset_settle`
with the four crossings and the corners at both temperature ends. The script ends with "at least one
run failed or stopped early" because the other blocks were left out.

| Condition | Span error | Settle above | Settle below | Settle low to high |
|---|---|---|---|---|
| ss_cold | 0.34% | 70.0 ns | 68.0 ns | 93.7 ns |
| ff_hot_low_vdd | -0.25% | 27.9 ns | 28.8 ns | 38.2 ns |
| ss_low_passives | -1.80% | 34.0 ns | 34.7 ns | 47.3 ns |
| ff_high_passives | 1.26% | 53.5 ns | 54.1 ns | 73.5 ns |

The span at ss_low_passives is met (-1.80% against -6.83%), so crossing_preset_span is closed. Every
settling time is within 100 ns. The corners and temperature ends are in `runs/preset.md`. CPU: 49 to
67 s a condition for the check and the three settling runs, two conditions at a time on the shared
machine.

## Kick as a capacitor on vc1, 2026-12-22

The kick is now a 56 fF capacitor from vc1 to a static inverter output, and pump_kick is a level that
slows the ring while it is asserted (doc/ports.rst). These runs are of the branch's commit that brought
it in, made with `FARM_NGSPICE=1 CROSSINGS_JOBS=2 BLOCKS="ring_vco kick" tools/crossings.sh
build/crossings` on the four crossings and tt, ss and ff (the ring runs for ss_cold and ff_hot_low_vdd
came from a first call that also ran the injector and was stopped, since the kick needs only the
ring's tuning table), and judged with `JUDGE_ONLY=1 BLOCKS=kick`. The other blocks were not run, and
the script reports them as not run. The kick lines of the judgement:

```
ss_cold            loop_filter   kick_step_mv                      -0.8973  falls                      met
ss_cold            loop_filter   back_step_mv                        0.895  rises                      at 0.325 V
ss_cold            loop_filter   kick_step_range_mv                -0.8980  0.20 to 0.45 V             to -0.8968
ss_cold            loop_filter   back_ratio_low                     0.9963  0.9 to 1.1                 met
ss_cold            loop_filter   back_ratio_high                    0.9984  0.9 to 1.1                 met
ss_cold            loop_filter   overshoot_worst_mv                 0.0001  under 0.0090               met
ss_cold            charge_pump   kick_leakage_na                  -0.00035  released                   asserted -0.00035 nA
ss_cold            charge_pump   filter_leakage_na                   0.025  at most 10                 met
ss_cold            loop_filter   kick_offset_pct                    -0.102  -0.15 to -0.07             met
ff_hot_low_vdd     loop_filter   kick_step_mv                      -0.8973  falls                      met
ff_hot_low_vdd     loop_filter   back_step_mv                       0.8947  rises                      at 0.325 V
ff_hot_low_vdd     loop_filter   kick_step_range_mv                -0.8978  0.20 to 0.45 V             to -0.8969
ff_hot_low_vdd     loop_filter   back_ratio_low                     0.9962  0.9 to 1.1                 met
ff_hot_low_vdd     loop_filter   back_ratio_high                    0.9981  0.9 to 1.1                 met
ff_hot_low_vdd     loop_filter   overshoot_worst_mv                 0.0008  under 0.0090               met
ff_hot_low_vdd     charge_pump   kick_leakage_na                  -0.00035  released                   asserted -0.00035 nA
ff_hot_low_vdd     charge_pump   filter_leakage_na                   2.884  at most 10                 met
ff_hot_low_vdd     loop_filter   kick_offset_pct                    -0.097  -0.15 to -0.07             met
ss_low_passives    loop_filter   kick_step_mv                      -0.8974  falls                      met
ss_low_passives    loop_filter   back_step_mv                       0.8948  rises                      at 0.325 V
ss_low_passives    loop_filter   kick_step_range_mv                -0.8976  0.20 to 0.45 V             to -0.8969
ss_low_passives    loop_filter   back_ratio_low                     0.9965  0.9 to 1.1                 met
ss_low_passives    loop_filter   back_ratio_high                    0.9981  0.9 to 1.1                 met
ss_low_passives    loop_filter   overshoot_worst_mv                 0.0007  under 0.0090               met
ss_low_passives    charge_pump   kick_leakage_na                  -0.00035  released                   asserted -0.00035 nA
ss_low_passives    charge_pump   filter_leakage_na                   3.394  at most 10                 met
ss_low_passives    loop_filter   kick_offset_pct                    -0.096  -0.15 to -0.07             met
ff_high_passives   loop_filter   kick_step_mv                      -0.9917  falls                      met
ff_high_passives   loop_filter   back_step_mv                       0.9894  rises                      at 0.325 V
ff_high_passives   loop_filter   kick_step_range_mv                -0.9923  0.20 to 0.45 V             to -0.9911
ff_high_passives   loop_filter   back_ratio_low                     0.9967  0.9 to 1.1                 met
ff_high_passives   loop_filter   back_ratio_high                    0.9986  0.9 to 1.1                 met
ff_high_passives   loop_filter   overshoot_worst_mv                 0.0001  under 0.0099               met
ff_high_passives   charge_pump   kick_leakage_na                  -0.00035  released                   asserted -0.00035 nA
ff_high_passives   charge_pump   filter_leakage_na                   0.043  at most 10                 met
ff_high_passives   loop_filter   kick_offset_pct                    -0.120  -0.15 to -0.07             met
tt                 loop_filter   kick_step_mv                      -0.9444  falls                      met
tt                 loop_filter   back_step_mv                       0.9421  rises                      at 0.325 V
tt                 loop_filter   kick_step_range_mv                -0.9450  0.20 to 0.45 V             to -0.9439
tt                 loop_filter   back_ratio_low                     0.9965  0.9 to 1.1                 met
tt                 loop_filter   back_ratio_high                    0.9986  0.9 to 1.1                 met
tt                 loop_filter   overshoot_worst_mv                 0.0004  under 0.0094               met
tt                 charge_pump   kick_leakage_na                  -0.00035  released                   asserted -0.00035 nA
tt                 charge_pump   filter_leakage_na                   0.030  at most 10                 met
tt                 loop_filter   kick_offset_pct                    -0.107  -0.15 to -0.07             met
ss                 loop_filter   kick_step_mv                      -0.8973  falls                      met
ss                 loop_filter   back_step_mv                        0.895  rises                      at 0.325 V
ss                 loop_filter   kick_step_range_mv                -0.8977  0.20 to 0.45 V             to -0.8968
ss                 loop_filter   back_ratio_low                     0.9967  0.9 to 1.1                 met
ss                 loop_filter   back_ratio_high                    0.9984  0.9 to 1.1                 met
ss                 loop_filter   overshoot_worst_mv                 0.0001  under 0.0090               met
ss                 charge_pump   kick_leakage_na                  -0.00035  released                   asserted -0.00035 nA
ss                 charge_pump   filter_leakage_na                   3.385  at most 10                 met
ss                 loop_filter   kick_offset_pct                    -0.095  -0.15 to -0.07             met
ff                 loop_filter   kick_step_mv                      -0.9917  falls                      met
ff                 loop_filter   back_step_mv                       0.9891  rises                      at 0.325 V
ff                 loop_filter   kick_step_range_mv                -0.9923  0.20 to 0.45 V             to -0.9911
ff                 loop_filter   back_ratio_low                     0.9962  0.9 to 1.1                 met
ff                 loop_filter   back_ratio_high                    0.9984  0.9 to 1.1                 met
ff                 loop_filter   overshoot_worst_mv                 0.0009  under 0.0099               met
ff                 charge_pump   kick_leakage_na                  -0.00035  released                   asserted -0.00035 nA
ff                 charge_pump   filter_leakage_na                   0.043  at most 10                 met
ff                 loop_filter   kick_offset_pct                    -0.120  -0.15 to -0.07             met
```

- Every kick figure is met at every condition. The offset is -0.095 to -0.120%, the release gives back
  0.996 to 0.999 of the kick over 0.20 to 0.45 V, and vctrl passes its settled value by at most
  0.9 uV.
- The step does not depend on where vc1 sits: it moves by at most 1.2 uV over the window. It follows
  only the supply (-0.897 mV at 0.665 V, -0.944 mV at 0.70 V, -0.992 mV at 0.735 V).
- The kick node's -0.00035 nA is the deck's 1 TOhm shunt at 0.35 V. The kick adds no device on the
  filter, so the leakage into the filter is the pump and preset at vcp alone: 2.9 to 3.4 nA at 105 C
  (ss, ss_low_passives, ff_hot_low_vdd), and 2.66 nA at ff, 105 C from a separate run of the same deck
  (`TEMP=105 tools/spice_run.sh ff benches/filter_leakage.sp`, same day, FARM_NGSPICE=1).

CPU seconds of each block run (the faster build on a loaded machine):

```
condition              ring_vco     ring_top     injector   ref_buffer      divider          pfd         kick vctrl_preset  charge_pump
ss_cold                    89.7         none         none         none         none         none         83.2         none         none
ff_hot_low_vdd             94.4         none         none         none         none         none         84.3         none         none
ss_low_passives           103.2         none         none         none         none         none         81.6         none         none
ff_high_passives          137.7         none         none         none         none         none         84.2         none         none
tt                        143.0         none         none         none         none         none         80.0         none         none
ss                        115.8         none         none         none         none         none         85.0         none         none
ff                        120.9         none         none         none         none         none         97.6         none         none
```

## Loop bench at two crossings, with the detector window (2026-12-22)

The loop bench was run outside signoff with `tools/loop_crossing.sh` (`make loop-crossings`), which
runs `benches/loop` at the crossing through `tools/corner_env.sh`, with the faster ngspice build
(FARM_NGSPICE=1). Both runs take detector edges only from each run's pump window, so the start-up pulse
on ref_pfd is no longer counted. The ss, -20 C run is of commit "Loop bench at a crossing outside
signoff ...", which holds the reference path on the cp_bias rail and the measurement's window but not
yet the phase-lock flag, the kick on a capacitor or the preset on vc1, on a machine shared with other
runs. The ff, 105 C run is of commit e435348, the blocks as they landed, run beside a fresh-clone CI. m
is the injector bench's figure at the same condition (table above, no mismatch).

| Figure | ss, -20 C, 0.665 V, passives 1.2 | ff, 105 C, 0.665 V, passives 0.8 |
|---|---|---|
| Band, lock point, mid preset below the target | 9, 0.3488 V, 4.50% | 11, 0.3401 V, 3.39% |
| Pull-in into the enable window, run length | cycle 265, 294 cycles | cycle 95, 111 cycles |
| Fallback settled error | -0.07 ps | 0.25 ps |
| Injection settled error | -0.37 ps | 0.41 ps |
| Fallback pair removed, transistors / oscillator core | 0.712 / 0.696 | 0.766 / 0.754 |
| Injection step removed, transistors / phase model | 1.020 / 1.008 | 1.014 / 1.015 |
| Probe beta, first-cycle shrink | 0.377, 0.366 | 0.387, 0.346 |
| m (injector bench) | 1.44 ps | -0.12 ps |
| Spur run's error less the fallback's | -0.19 ps | -0.06 ps |
| Spur run: D in the two halves, spur | 1.88 / 1.76 ps, -36.96 dBc | 2.15 / 2.08 ps, -35.59 dBc |
| Power | 2.54 mW | 4.06 mW |
| locked_fallback, locked_injection, injection_acting | 1, 1, 1 | 1, 1, 1 |
| Bench CPU (faster build, loaded) | 3329 s | 4087 s |

The run at ff, 105 C, 0.665 V that stopped at its fallback step pair before the reference path was
reverted now locks in both modes, with a probe beta of 0.387 against the 0.461 that the counted
start-up pulse gave.

## Pump of run 6 with the third flag design (2026-12-23)

The pump of `runs/pump_bench.md` run 6 and the third flag design were run at the four crossings with
`BLOCKS="charge_pump cp_bias pfd" CROSSINGS_JOBS=2 FARM_NGSPICE=1 tools/crossings.sh build/cross`, from
03:15 on commit "Pump record: the second seed set at ss with the third flag design ...", beside two loop
benches. The power-up runs of cp_bias were stopped before their first supply setting ended, to leave the
machine to the fresh-clone CI, so the power-up and the Icp R1 of the power-up script at vcp 0.45 V were
not run. The figures of the balance sweep (vcp 0.20, 0.325 and 0.45 V):

| Condition | Balance at 0.20 / 0.325 / 0.45 V | Up/down mismatch | Leakage at 105 C | Icp R1 at 0.325 V | Reset pulse | Met |
|---|---|---|---|---|---|---|
| ss_cold | not measured: the runs at 0.325 and 0.45 V found no operating point (time step too small at bias_en) | | | | 38.7 ps | not run |
| ff_hot_low_vdd | -0.93 / -0.37 / +1.32 ps | 0.48% | 0.019 nA | 104.2 mV | 31.4 ps | yes |
| ss_low_passives | -1.33 / +0.58 / +2.86 ps | 1.55% | 0.057 nA | 111.8 mV | 40.5 ps | no, balance at 0.45 V |
| ff_high_passives | worst 0.56 ps | 0.03% | 0.027 nA | 107.0 mV | 28.1 ps | yes |

- The up/down mismatch at ss_low_passives fell from 1.78% to 1.55%.
- The balance point at ss_low_passives and vcp 0.45 V is 2.86 ps against 2 ps (1.54 ps worst with the
  pump of l320). The dump follower's loads run short of headroom at the top of the window with the
  higher current of res_scale 0.8, as they did at ss with 32-fin loads (`runs/pump_bench.md`, run 6).
  The lock points of the loop bench lie at 0.35 to 0.37 V, where the balance is 0.58 ps. This is
  listed under crossing_pump_mismatch.
- The pfd's vcp steps fall and rise with the early and late edges at every crossing.

## Model bench and window monitor at the four crossings (2026-12-24)

The model bench and the monitor bench were run at the four crossings through signoff, with the
crossing's settings given as `--at` on the nearest corner, FARM_NGSPICE=1 and `-j 2` (model) or
`-j 3` (monitor), one bench at a time, confined to three cores (`taskset -c 0,1,2`). The machine carried
a load of 42 to 47 from other work throughout, so the CPU figures read high.

```
signoff sim signoff/ashvel.toml model --corner ss --at temp=-20 --out FOLDER -j 2
signoff sim signoff/ashvel.toml model --corner ff --at temp=105 --at vdd=0.665 --out FOLDER -j 2
signoff sim signoff/ashvel.toml model --corner ss --at res_scale=0.8 --at cap_scale=0.8 --out FOLDER -j 2
signoff sim signoff/ashvel.toml model --corner ff --at res_scale=1.2 --at cap_scale=1.2 --out FOLDER -j 2
```

The design is that of commit 4f3b109, in which flops A and B of the phase-lock flag are set while
pump_en is low and the detector decks start from that state. ss_cold and ff_hot_low_vdd ran on commit
cece43b and the other two on 3b9b832, which differ in the model bench's repeat of a deck whose
operating point fails (noopiter). The monitor bench ran on 3b9b832, except the final ss_cold run, which
ran on the tree of 1e1dd45 (a third try with rshunt 1e10 for a run that finds no operating point).

### Rows of the model bench

| Row | Limit | ss_cold | ff_hot_low_vdd | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|
| jitter_injection | at most 3.0 ps | 0.715 ps | 0.702 ps | 0.711 ps | 0.637 ps |
| jitter_fallback | at most 5.0 ps | 2.024 ps | 1.886 ps | 1.925 ps | 2.088 ps |
| bandwidth_low | at least 3 MHz | 3.310 MHz | 3.399 MHz | 3.700 MHz | 3.425 MHz |
| bandwidth_high | at most 8 MHz | 6.699 MHz | 6.470 MHz | 6.547 MHz | 6.628 MHz |
| phase_margin | at least 50 deg | 59.93 deg | 54.49 deg | 55.91 deg | 60.05 deg |
| hop_us | at most 2.5 us | 20.000 us, missed | 1.792 us | 1.804 us | 2.336 us |
| Bench CPU (`bench_cpu_s`) | | 334.7 s | 342.6 s | 303.9 s | 359.2 s |
| Wall time | | 188 s | 196 s | 157 s | 190 s |

The jitter rows are estimates from simulated sensitivities and device noise, with flicker from
BSIM-CMG's defaults. The largest source is R2 of the loop filter at every crossing (1.18 to 1.42 ps
alone in fallback, 0.43 to 0.46 ps with injection), then R1.

### Notes of the model bench

| Note | ss_cold | ff_hot_low_vdd | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| Monitor thresholds | 0.3158 / 0.4154 V | 0.3156 / 0.4154 V | 0.3156 / 0.4152 V | 0.3491 / 0.4593 V |
| Lock points in service | 0.3098 to 0.4214 V | 0.3096 to 0.4214 V | 0.3096 to 0.4212 V | 0.3430 to 0.4653 V |
| Lowest landing of a band pick | 0.3260 V (N = 16, band 16, ring at 105 C) | 0.3261 V (N = 20, band 15, 105 C) | 0.3278 V (N = 18, band 13, 105 C) | 0.3569 V (N = 16, band 28, -20 C) |
| Highest landing | 0.4071 V (N = 30, band 4, 105 C) | 0.3966 V (N = 28, band 9, 105 C) | 0.4041 V (N = 30, band 4, 105 C) | 0.4277 V (N = 28, band 11, 105 C) |
| Window room, low / high (against 6 mV) | 10.2 / 8.3 mV | 10.5 / 18.8 mV | 12.1 / 11.1 mV | 7.9 / 31.6 mV |
| Lowest bandwidth at | 0.3100 V, band 18, ring at -20 C, trim 6 | 0.3100 V, band 23, -20 C, trim 5 | 0.3100 V, band 18, -20 C, trim 6 | 0.4650 V, band 27, 105 C, trim 5 set at -20 C |
| Highest bandwidth at | 0.3560 V, band 17, -20 C, trim 6 | 0.3540 V, band 14, -20 C, trim 6 set at 105 C | 0.3550 V, band 17, -20 C, trim 6 | 0.3870 V, band 12, -20 C, trim 6 set at 105 C |
| Least phase margin at | 0.3560 V, band 17 (crossover 3.91 MHz, peaking 1.05 dB) | 0.3100 V, band 23 (2.26 MHz, 2.82 dB) | 0.3100 V, band 18 (2.46 MHz, 2.65 dB) | 0.3870 V, band 12 (3.88 MHz, 1.06 dB) |
| Worst NCODE hop, mean | 2.392 us (18 to 28), 2.040 us | 1.792 us (17 to 28), 1.460 us | 1.804 us (18 to 30), 1.468 us | 2.324 us (16 to 25), 2.036 us |
| Monitor hops in the 1 ms swings, longest | 7, 2.256 us; one swing did not end in injection lock | 6, 1.764 us | 9, 1.684 us | 9, 2.336 us |
| Cold start to injection lock at N = 16 | 20.14 us | 19.67 us | 19.71 us | 19.97 us |

Block figures from the same runs:

| Figure | ss_cold | ff_hot_low_vdd | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| Lock point near 6 GHz | band 9, 0.3487 V | band 11, 0.3401 V | band 7, 0.3442 V | band 16, 0.3768 V |
| Reset pulse, up and dn both high | 43.85 ps | 36.06 ps | 46.47 ps | 31.68 ps |
| Balance point | -0.234 ps | -0.458 ps | +0.408 ps | -0.668 ps |
| Flag threshold, early / late | 31.13 / 31.98 ps | 23.21 / 24.93 ps | 19.89 / 21.48 ps | 37.18 / 38.70 ps |
| Beta, path mismatch m | 0.324, 0.68 ps | 0.368, -0.02 ps | 0.326, 0.62 ps | 0.375, -0.61 ps |
| Injector pulse, inj_seen sample after the gate | 31.75 ps, 67.3 ps | 22.2 ps | 25.21 ps | 28.35 ps |
| Kick charge, pump leakage | 44.68 fC, -0.043 nA | 29.71 fC, -0.018 nA | 29.77 fC, -0.013 nA | 49.20 fC, -0.120 nA |

- The flag's threshold follows Vgs/R of cp_bias, so it moves with res_scale: 19.89 ps on the early side
  at ss_low_passives, 0.11 ps under the 20 to 40 ps that the architecture gives at every corner, and
  38.70 ps on the late side at ff_high_passives. The corners stay inside (`runs/phase_lock.md`).
- At ff_high_passives the kick deck found no operating point on its first try and was run again with
  noopiter (`doc/failures.rst`, Model bench).

### Miss: hop_us at ss_cold

hop_us reads the 20 us time-out, because one of the six 1 ms temperature swings ended in fallback: the
swing from 105 C to -20 C at N = 30 starts with a cold start with the ring at 105 C, whose injection
test failed, so the loop settled in fallback on band 4 at 0.4068 V. Every one of the 210 NCODE hops
reached injection lock (worst 2.392 us), and so did the other five swings.

The cause is the injector's inj_seen sample, 67.3 ps after the gate rise at this crossing, which is
within 0.7 ps of half a ring period at 7.5 GHz (66.7 ps), so the sample sits on an n1 edge at N = 30.
`ashvel_model hops` on copies of the crossing's parameter file with only inj_seen_delay_s changed gave
hop_us 2.392 us at 60 and 64 ps, and the time-out at 67.3, 70 and 75 ps (2026-12-24). This is the
sample delay that `signoff/pending` lists as inj_seen_sample_ss (74.7 ps at ss). Moving it is a change
of the injector and of every bench that holds it, which was not made here, so the miss stands.

### Window monitor bench

`signoff sim signoff/ashvel.toml monitor` with the same `--at` settings. The figures are in the
window monitor record (`runs/monitor.md`, crossings). Every budget of the architecture holds at every
crossing.

### Balance sweep at ss_cold

With the detector decks starting from the reset state, the balance runs at ss_cold that found no
operating point on 2026-12-23 were made again: `BLOCKS="charge_pump pfd" FARM_NGSPICE=1
tools/crossings.sh FOLDER ss_cold`, commit ff7cb09, 2026-12-24 from 05:13, three cores (CPU 355.3 s for
the pump runs, 56.1 s for the path check). The script reports the blocks left out as not run.

| Condition | Balance at 0.20 / 0.325 / 0.45 V | Up/down mismatch | Leakage at 105 C | Icp R1 at 0.325 V | Reset pulse (balance deck, path check) | Met |
|---|---|---|---|---|---|---|
| ss_cold | -0.43 / -0.13 / +0.79 ps | 0.07% | 0.021 nA | 108.7 mV | 38.9 ps, 38.69 ps | yes |

The power-up at vcp 0.45 V was not run.

### Runs that failed

- Model bench at ff_high_passives, first run (04:04, commit cece43b): the kick deck found no operating
  point, and the new repeat with noopiter did not start, because it looked for the word in the deck and
  found it in the kick deck's comment. Commit 3b9b832 looks for the option, and the second run (04:12)
  ended.
- Monitor bench at ss_cold, first run (04:15): seeds 6 and 14 found no operating point at some levels,
  also after the bench's repeat with gmin 1e-10. Second run (04:26): the thresholds ended with a third
  try at rshunt 1e10, and the kickback deck's last operating point (bias_en low) failed. The third run
  (04:30) repeated that deck with rshunt 1e10 and ended.
