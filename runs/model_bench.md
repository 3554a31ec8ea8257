# Model bench

The model bench (`benches/loop model`, the loop bench's script stopped after the model's rows) measures the blocks for the loop model at the corner that signoff
gives it. It writes every block row of the parameter file, appends the noise rows of `model_noise_rows`
(benches/lib/model_noise.sh) at the lock point near 6 GHz, checks the file with `ashvel_model params`,
prints what `ashvel_model rows` prints and ends with its own CPU time. The measurements are shell
functions in `benches/lib/model_blocks.sh`. `tools/model_params.sh` (`make model-params`) calls the same
functions outside signoff through `tools/corner_env.sh` and writes `model/params/CORNER.params`.

Every block comes from the corner's netlist, with the wire loads of the other decks and static inputs
through 10 kOhm. A failed run, a failed measure, a missing figure or a file that the model does not
read fails the bench.

## Measurements

| Rows | Deck | How |
|---|---|---|
| filter, res_scale, cap_scale | `benches/model_preset.sp` | the loop_filter instance's values as ngspice reads them, and the scales of the header |
| preset | `benches/model_preset.sp` | vctrl at codes 01, 10 and 11 with the pump disabled (operating points) |
| tuning | `benches/model_tuning.sp` | the ring bench's walk and run lengths, with the band that ends each side run at all five points |
| lock point | tuning rows | band rule of the sequencer at the measured mid preset, vctrl where the band's monotone cubic meets 6.0 GHz |
| preset_settle_s | `benches/preset_settle.sp`, cut | the three changes of the preset deck (65 mV above and below the mid preset to mid, low to high), 160 ns at a 250 ps step limit |
| icp | `benches/model_pump.sp` | up and down copies, one dc sweep over trim 1 to 15 and vctrl 0.20 V, the scaled mid preset and 0.45 V |
| pump_leakage_a, kick_charge_c | `benches/model_kick.sp` | idle pump at trim 8 and the preset off, vcp and vc1 held at the mid preset; the kick's charge integrated over 5 ns a level |
| pfd_reset_s, pfd_balance_s, pfd_lock_threshold_s | `benches/model_detector.sp` | detector and pump at trim 8, output held at the mid preset, one divider offset a cycle |
| injection, inj_pulse_s, inj_seen_delay_s, paths, path_mismatch | `benches/model_injection.sp` | the injector bench's circuit at the lock point, one free run and one run for each of 9 lags |

Notes on the definitions:

- The half count that preset settling is judged against is 1/(128 Kvco/f) at the steepest Kvco/f above
  the mid preset in the corner's own tuning rows (6.85, 7.27 and 6.42 mV at tt, ss and ff).
- pump_leakage_a is the current that the pump and the preset drive into vcp and vc1 together. At DC both
  nodes charge the same filter.
- pfd_reset_s is the time that up and dn are both above half the supply with coincident inputs, at the
  pump's switch gates. The balance point is interpolated between the two neighbouring offsets of 0 and
  4 ps either side that bracket zero charge.
- The flag threshold is placed from the flag's race margin in the balance run. Three readings a side
  bracket it, and a last run reads the bracket at its thirds, so each side is known to about 0.5 ps.
  Where the ramp does not trip within a cycle's leading-edge pulse (ff with passives 1.2, where the
  threshold is near 38 ps), the search starts 3 ps beyond that pulse.
- The detector deck solves its operating point with pump_en low, where the flag's flops are set, and
  enables the pump at 0.3 ns. A deck whose operating point fails is run once more with noopiter.
- LAG is the measured lag, the free run's n1 fall less the gate rise in the same run. Each pulse lands
  within 0.25 ps of its nominal lag. ADVANCE is read at the 4th n1 fall after the pulse.
- path_mismatch is m at zero lag (ref_pfd less div_pfd, both at half the supply), given at the free run's
  frequency. The injector bench's ring has neither the divider cells, the output buffer nor the 0.2 fF
  node shunt of the tuning walk, and it runs 0.4 to 1.0% above the tuning rows' 6.0 GHz.
- retimer_clock_cycles runs from the n1 fall at the zero-lag pulse to the n2 rise that clocks div_pfd.

## Results

`make model-params` on commit "Model bench: flag thresholds from every reading of a side and a last run
at the bracket's thirds", 2026-12-23 from 07:49, with the stock ngspice (FARM_NGSPICE=0), one corner at
a time, load average 0.6 at the start. Runs with FARM_NGSPICE=1 earlier the same morning gave the same
tuning, injection, preset and pump figures; the detector and kick decks changed after them.

The committed `model/params/*.params` come from a second run of the same script at 08:00 in a copy of
this branch's tree (`build/combo`) that also held `benches/lib/model_noise.sh` and its four decks from
branch mnoise at commit 5019d00, which are not committed here. Their block rows equal those of the first
run line for line, and each file names both libraries' hashes on its second line. The files pass
`ashvel_model params` (120, 100 and 120 tuning rows, 45 icp rows, 9 injection rows, 11 rows of each
noise set). They must be written again if either library changes before the merge.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bands in the tuning rows | 5 to 28 | 1 to 20 | 8 to 31 |
| Lock point near 6 GHz | band 12, 0.3638 V | band 7, 0.3459 V | band 16, 0.3759 V |
| Presets, low / mid / high | 0.2496 / 0.3248 / 0.4000 V | 0.2371 / 0.3082 / 0.3793 V | 0.2623 / 0.3413 / 0.4204 V |
| Preset settling, worst of three (low to high) | 56.8 ns | 83.5 ns | 36.0 ns |
| Icp at trim 8, mid preset, up / down | 21.793 / 21.787 uA | 18.161 / 18.142 uA | 27.623 / 27.618 uA |
| Pump leakage into vcp and vc1 | -75.9 pA | +2.1 pA | -120.4 pA |
| Kick charge | 39.17 fC | 44.68 fC | 32.92 fC |
| Reset pulse, up and dn both high | 37.31 ps | 50.10 ps | 29.91 ps |
| Balance point | -0.280 ps | -0.753 ps | -0.172 ps |
| Flag threshold, early / late | 27.99 / 28.58 ps | 30.36 / 32.51 ps | 24.76 / 25.31 ps |
| Beta, lags of -5 and 5 ps | 0.353 | 0.321 | 0.377 |
| Advance at lags -30 / 0 / 30 ps | -0.21 / 2.77 / 16.85 ps | -1.03 / 2.17 / 17.59 ps | -0.10 / 3.22 / 14.27 ps |
| Injector pulse | 25.89 ps | 33.23 ps | 20.85 ps |
| Sample instant after the gate rise | 49.17 ps | 74.73 ps | 33.88 ps |
| ref_in to the gate rise | 42.87 ps | 55.75 ps | 34.09 ps |
| ref_in to ref_pfd | 84.57 ps | 108.14 ps | 67.97 ps |
| Retimer clock edge, cycles after the n1 fall | 0.1406 | 0.1508 | 0.1308 |
| Retimer delay, n2 to div_pfd | 18.67 ps | 26.20 ps | 13.50 ps |
| Path mismatch m (free-running frequency) | -0.08 ps (6.042 GHz) | 1.29 ps (6.023 GHz) | -0.97 ps (6.060 GHz) |

## Against earlier records

| Figure | Earlier record | This bench | Why they differ |
|---|---|---|---|
| Beta | 0.342, 0.322, 0.382 (README, injector bench near 6 GHz) | 0.353, 0.321, 0.377 | The records ran the tuning row nearest 6 GHz among the presets (band 13 at 0.40 V at tt, 6 at 0.309 V at ss, 15 at 0.341 V at ff), this bench the band rule's lock point. This deck at band 13, 0.40 V gave 0.341 at tt (2 ps, 4th and 13th fall alike, FARM_NGSPICE=1), so the operating point accounts for the +0.011 at tt. |
| m | -0.37, 1.91, -1.15 ps | -0.08, 1.29, -0.97 ps | The same change of operating point: this deck gave -0.33 ps at band 13, 0.40 V at tt. ss and ff were not rerun at the records' points. |
| Reset pulse | 32.9, 43.7, 26.5 ps (`runs/phase_lock.md`) | 37.3, 50.1, 29.9 ps | The records give the width of the detector's reset node. The model takes the time that up and dn are both high at the pump, which is 4.4, 6.4 and 3.4 ps longer. |
| Flag threshold | 27.83/29.05, 30.35/32.59, 24.75/25.32 ps | 27.99/28.58, 30.36/32.51, 24.76/25.31 ps | Within 0.2 ps except the late side at tt (-0.47 ps), inside the 0.5 ps that this search resolves. vcp sits at the measured mid preset, not 0.325 V. |
| Balance point | -0.18, -0.44, -0.26 ps at 0.325 V | -0.28, -0.75, -0.17 ps at the mid preset | The balance deck (`benches/pump_balance.sp`) at tt and 0.3248 V gave -0.27 ps today (FARM_NGSPICE=1), 0.01 ps from this bench, so the 0.10 ps against the record at tt was not traced to this bench. At ss the mid preset is 0.308 V, and the balance point moves with vcp. |
| Icp at trim 8 | 21.79, 18.09, 27.69 uA at 0.325 V | 21.79, 18.15, 27.62 uA at the mid preset | Same at tt; ss and ff are read at 0.30875 and 0.34125 V. |
| Presets | 0.250/0.325/0.400, 0.237/0.308/0.379, 0.262/0.341/0.420 V (`runs/preset.md`) | the same to the last digit given | none |
| Preset settling | 59.0, 88.6, 36.6 ns | 56.8, 83.5, 36.0 ns | The records judge against 6.06 mV, the half count at ss, -20 C; the bench takes the corner's own. |
| Kick | -0.944, -0.897, -0.992 mV of vctrl (`runs/kick.md`), 39.18, 44.67, 32.93 fC on the filter's capacitance | 39.17, 44.68, 32.92 fC | none beyond 0.05% |
| Leakage | 2.04 nA at ss, 0.35 V, nearly all into vc1 (`runs/preset.md`) | +2.1 pA at ss, 0.308 V | The record is of the kick's earlier switch path. The capacitor kick draws no DC, and `benches/filter_leakage.sp` on today's blocks gave -21.8 pA into vcp and -28.0 pA into vc1 at ss, 0.35 V (FARM_NGSPICE=1). |

## CPU

CPU seconds of each run with the stock ngspice, from the runs above (`build/model_params/CORNER/*/cpu_s`).
The walk and the injection runs go beside the other decks, so at most two ngspice processes run at once.

| Part | tt | ss | ff |
|---|---|---|---|
| Tuning walk (operating point excluded) | 124.2 | 87.3 | 126.1 |
| Injection, free run and 9 lags | 24.3 | 22.4 | 27.4 |
| Detector, balance run, one flag run, the fine run | 34.7 | 23.8 | 31.0 |
| Pump currents | 12.8 | 10.2 | 11.2 |
| Preset settling, three runs | 6.2 | 5.2 | 6.0 |
| Presets, kick and leakage | 3.4 | 2.8 | 2.5 |
| Block rows in all (the script's own count) | 206.7 | 153.1 | 205.3 |
| Wall time | 157 s | 118 s | 162 s |
| Block rows, the run with the noise library | 200.0 | 161.2 | 203.0 |
| Noise rows (that library) | 26.3 | 27.5 | 27.2 |
| Whole parameter file | 226.3 | 188.7 | 230.2 |
| Wall time of the whole file | 171 s | 140 s | 177 s |

The block part stays within its 300 CPU s at every corner, with 93 s to spare at tt, and the whole
parameter file within the bench's 480 CPU s. The `ashvel_model rows` step is not counted, since it is
not built. The two runs of the block rows differ by up to 8 CPU s with the same work, which is the
machine's spread. The tuning walk takes about 60% of the part, and shorter walk runs read up to 1.09%
high (`doc/failures.rst`, Ring), so they were not taken.

`signoff sim signoff/ashvel.toml model --corner tt` (FARM_NGSPICE=1, 2026-12-23 at 07:57) ran the bench
inside signoff. It printed the same block figures (lock point band 12 at 0.3638 V, beta 0.3526, m -0.077
ps, thresholds 27.99 and 28.57 ps) and stopped at the noise step, because this branch holds no noise
library. The rows step would follow, and it fails until `ashvel_model rows` is built.

## Not done

- The noise library is not on this branch, so the bench itself stops at the noise step until it is
  merged. The committed parameter files hold its rows from the run described above.
- `ashvel_model rows` is a stub on this branch and exits 2, so the bench cannot end well until it is
  built, and the CPU of that step is not known.
- Path mismatch rows near 4.0 and 7.5 GHz, since only the lock point near 6 GHz is required.

## Tuning walks at the other temperature ends (2026-12-23)

The bench now runs the tuning walk at each end of the temperature range (-20 and 105 C) other than the
corner's own, beside the corner's walk and the other blocks, so at most four ngspice processes run at
once at tt and three at ss and ff. Each walk has its own folder (`tuning_m20`, `tuning_105`), a copy of
the corner's header with only its `.temp` line changed, and its own operating point and nodeset. The
same row checks apply as to the corner's walk, and the rows go into the parameter file as `tuning_at`
lines after the `tuning` rows.

Runs:

- `FARM_NGSPICE=1 tools/model_params.sh tt ss ff`, 22:10 to 22:19, which wrote the committed files.
  Every figure other than the new rows is the same as in the files before, and
  `ashvel_model params` reads all three.
- `FARM_NGSPICE=1 signoff sim signoff/ashvel.toml model --corner tt`, 22:10 to 22:14, beside the run
  above. Every row was met.
- `FARM_NGSPICE=0 signoff sim signoff/ashvel.toml model --corner tt`, then `ss` and `ff`, one after
  the other from 22:19 to 22:31. The monitor bench's four ngspice runs went on beside them on the 8
  cores, so the CPU figures below may read high. The block rows equal the committed files' rows within
  the last printed digit.

The ss run missed the hop row (2.504 us against 2.5). The shared build of `ashvel_model` held
uncommitted logic changes at the time and gives 2.504 us on the parameter file from before the walks
as well, while a build of the committed tree gives 2.332 us on both files, so the miss does not come
from the new rows.

| Walk | tt | ss | ff |
|---|---|---|---|
| Corner's own temperature, rows | 120 (bands 5 to 28) | 100 (1 to 20) | 120 (8 to 31) |
| -20 C, rows | 120 (bands 6 to 29) | 110 (3 to 24) | |
| 105 C, rows | 110 (bands 4 to 25) | | 115 (6 to 28) |
| Corner's own walk, CPU s | 140.6 | 105.9 | 138.4 |
| -20 C walk, CPU s | 138.1 | 131.6 | |
| 105 C walk, CPU s | 123.2 | | 122.9 |
| Wall time of the new walks | 141 s, 126 s | 134 s | 123 s |
| Bench CPU (`bench_cpu_s`) | 513.2 | 349.2 | 401.1 |
| Wall time of the bench (signoff command) | 200 s | 170 s | 210 s |

The CPU of each walk is that of its ngspice run (`tuning*/cpu_s` in the bench's folder), without the
operating point. The walks add 120 to 140 CPU s each, so the bench at tt takes about 260 CPU s more than
before (234 s in the fresh-clone CI of runs/ci.md) and stands over its budget of 480 CPU s. The
model bench under the circuit fault runs the same walks at each corner. The wall time grows less than
the CPU, because the new walks end before the injection runs that follow the corner's walk.
