# Ring bench

The ring bench measures ring_vco as a schematic, loaded by the injector (off), two tspc23 cells, the
retimer and the output buffer into 20 fF. signoff runs it at tt, ss and ff, each at -20 and 105 C, and
takes the rows range_low and range_high from the two-band cover of its tuning table.

## How the bench runs

- Only the bands that reach into 4.0 to 7.5 GHz within the vctrl window (0.20 to 0.45 V) are run, each
  at five vctrl points: the window ends and the low, mid and high presets (0.25, 0.325 and 0.40 V at
  0.70 V, scaled with the supply).
- The bands are found by a walk. Band 16 runs first. The walk then goes to faster bands until one runs
  above 7.5 GHz at 0.20 V, and to slower bands until one runs below 4.0 GHz at 0.45 V. Every band starts
  at that deciding end, so a band that cannot serve costs one run.
- The bench fails unless frequency rises with vctrl in every band that was run and falls with the band
  code at every point. Every kind of carry of the binary bank met among the codes left out (the trailing
  ones of the code) must also be met, with a lower frequency, among the codes that were run. A band left
  out therefore cannot reach back into the range.
- Each run lasts seven periods at 50 steps a cycle or more, which the bench checks on every row. The
  frequency is taken from the 4th to the 7th rising crossing of n1, which read at most 0.44% high
  against the 20th to 30th crossings in the settling runs (see Shorter runs).
- Steps of 3 ps and more stopped many ff runs with a time step too small, and tighter tolerances did not
  help. A 0.2 fF shunt on every node (cshunt), the devices' inner nodes included, lets steps up to 5 ps
  run. It slows the ring by 0.15 to 0.2%, since each 0.1 fF took 0.07 to 0.1% off on average. A run that
  still stops is repeated at a shorter step, and the bench fails if any stop was not repeated.
- The operating point of band 16 at the mid preset is solved once with gmin stepping and given to the
  walk as a nodeset. Each run's own operating point then takes about ten Newton iterations instead of
  300 to 900.
- The bench prints its Newton iterations (ngspice_iterations) and its CPU time (bench_cpu_s).

The earlier sweep of all 32 bands took the frequency from the 2nd to the 4th crossing, which reads about
1.5% high, and its cover figures included bands far outside the range.

## Results

Runs of 2026-12-20: `tools/ring_spread.sh --full`, which `make ring-spread` calls (the bench at the six
conditions, two at a time, in the environment that signoff gives it), and `signoff sim signoff/ashvel.toml ring --corner tt` and
`--corner ff`, which gave the same figures at tt and ff.

| Condition | Bands run | two_band_low_ghz | two_band_high_ghz | Fine range, least | Band step, largest | Fine range in band steps, least | Ring power, band 16, mid preset |
|---|---|---|---|---|---|---|---|
| tt -20 C | 7 to 28 (22) | 3.4608 | 8.3822 | 21.67% | 5.59% | 3.63 | 3.61 mW |
| tt 105 C | 5 to 24 (20) | 3.4133 | 8.2212 | 22.04% | 5.82% | 3.52 | 3.50 mW |
| ss -20 C | 4 to 23 (20) | 3.4392 | 8.3157 | 21.72% | 5.77% | 3.50 | 2.28 mW |
| ss 105 C | 2 to 19 (18) | 3.4541 | 8.2864 | 21.79% | 6.36% | 3.22 | 2.22 mW |
| ff -20 C | 9 to 31 (23) | 3.4985 | 8.5332 | 21.48% | 5.14% | 3.96 | 5.64 mW |
| ff 105 C | 7 to 27 (21) | 3.4328 | 8.2931 | 21.81% | 5.77% | 3.53 | 5.42 mW |

Both range rows are met at all six conditions. The cover figures now end where the bands that were run
end: the low figure is the second-lowest 0.20 V frequency among them and the high figure the
second-highest 0.45 V frequency. The top step of band 0 is no longer measured, and the largest step
among the bands that serve is given instead.

The spread s from the same script (bands 0, 16 and 31 at 0.325 V, ten-period runs at 1.2 ps) is
1.517 at band 0, 1.419 at band 16 and 1.376 at band 31.

## Tuning slope

Kvco/f between neighbouring vctrl points, with the range over every band that was run, and the slope in
GHz/V over the same bands. The point sets are 0.20, 0.25, 0.325, 0.40, 0.45 V at tt, 0.20, 0.2375,
0.30875, 0.38, 0.45 V at ss and 0.20, 0.2625, 0.34125, 0.42, 0.45 V at ff.

| Condition | Window end to low preset | Low to mid preset | Mid to high preset | High preset to window end | slope_ratio_max |
|---|---|---|---|---|---|
| tt -20 C | 0.111 to 0.119 /V (0.39 to 0.87 GHz/V) | 0.602 to 0.615 (2.09 to 4.59) | 1.173 to 1.190 (4.35 to 9.46) | 1.133 to 1.160 (4.56 to 9.75) | 12.18 |
| tt 105 C | 0.353 to 0.363 (1.19 to 2.56) | 0.785 to 0.799 (2.76 to 5.86) | 1.033 to 1.053 (3.89 to 8.27) | 0.899 to 0.939 (3.65 to 7.65) | 3.32 |
| ss -20 C | 0.071 to 0.082 (0.26 to 0.58) | 0.450 to 0.461 (1.53 to 3.37) | 1.125 to 1.144 (4.08 to 8.76) | 1.153 to 1.203 (4.68 to 9.74) | 19.64 |
| ss 105 C | 0.302 to 0.310 (1.04 to 2.19) | 0.694 to 0.719 (2.49 to 5.20) | 1.028 to 1.076 (3.97 to 8.19) | 0.900 to 0.973 (3.82 to 7.67) | 3.91 |
| ff -20 C | 0.156 to 0.163 (0.54 to 1.20) | 0.729 to 0.744 (2.59 to 5.69) | 1.190 to 1.215 (4.56 to 10.04) | 1.123 to 1.153 (4.58 to 10.01) | 8.66 |
| ff 105 C | 0.384 to 0.391 (1.30 to 2.79) | 0.834 to 0.843 (2.95 to 6.37) | 1.016 to 1.033 (3.87 to 8.42) | 0.909 to 0.939 (3.66 to 7.86) | 3.03 |

In every band the least slope is the lowest segment and the largest lies above the mid preset. Kvco/f
is the same in every band within 8%, so the bench's per-band figures (slope_min_bNN_ghz_per_v,
slope_max_bNN_ghz_per_v, kvco_f_min_bNN_per_v, kvco_f_max_bNN_per_v) follow from the table and the band's
frequency. Band 12 at tt gives 2.43 GHz/V below the mid preset and 7.60 GHz/V above it at -20 C, and
3.25 and 5.79 GHz/V at 105 C, which brackets the 2.8 and 7.1 GHz/V of the design review at 25 C.

A finer sweep of band 16 in 25 mV steps (plain decks of the bench's circuit, 2 ps step, ten-period
runs) shows where the law bends. Kvco/f per volt, from 0.200 V upwards:

| Condition | 0.200 | 0.225 | 0.250 | 0.275 | 0.300 | 0.325 | 0.350 | 0.375 | 0.400 | 0.425 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -20 C | 0.07 | 0.17 | 0.35 | 0.61 | 0.88 | 1.09 | 1.22 | 1.25 | 1.20 | 1.09 |
| tt 105 C | 0.28 | 0.44 | 0.63 | 0.81 | 0.95 | 1.04 | 1.07 | 1.04 | 0.97 | 0.87 |
| ss -20 C | 0.06 | 0.15 | 0.33 | 0.60 | 0.89 | 1.12 | 1.26 | 1.29 | 1.22 | 1.09 |
| ss 105 C | 0.27 | 0.44 | 0.64 | 0.83 | 0.99 | 1.08 | 1.10 | 1.06 | 0.98 | 0.86 |
| ff -20 C | 0.07 | 0.18 | 0.36 | 0.60 | 0.85 | 1.07 | 1.20 | 1.25 | 1.21 | 1.12 |
| ff 105 C | 0.27 | 0.42 | 0.60 | 0.77 | 0.91 | 1.01 | 1.05 | 1.04 | 0.99 | 0.91 |

## Slope remedy

The design takes the slope calibration around the lock point in the logic, and the ring's tuning law
stays as it is.

Below about 0.30 V the footers leave the current to the always-on bypass, and Kvco/f falls to 0.06 to
0.28 per volt at the window's lower end. This knee sits about 30 mV higher at -20 C than at 105 C. Above
the mid preset the law is steep and nearly the same at every condition, with the chord from the mid to
the high preset at 1.02 to 1.22 per volt. The calibration therefore changes in two ways:

- The band is chosen so that N fref lies in the upper half of its window, at least one count above the
  band's mid-preset count and below its faster neighbour's. The lock point then lies between the mid
  preset and one band step plus one count above it. The upper half spans 11.4 to 17.5% of frequency at
  every condition, so it holds that range (at most 6.4% plus two counts) with room for drift.
- Kvco/f is counted between the mid and the high preset over 1024-cycle windows, and the trim is set
  from it as before.

We compared the two rules on the band 16 sweep. The lock range assumes the largest band step (6.4%) and
a count of 1/64. g is the local Kvco/f at the lock point over the calibrated value, and the bandwidth is
the first cut's 4.7 MHz scaled by g, an estimate until the loop model exists.

| Condition | Nearest band, low-to-high chord (plan) | g | Bandwidth | Upper half, mid-to-high chord | g | Bandwidth |
|---|---|---|---|---|---|---|
| tt -20 C | 0.232 to 0.366 V | 0.16 to 1.36 | 0.8 to 6.4 MHz | 0.325 to 0.402 V | 0.83 to 1.05 | 3.9 to 4.9 MHz |
| tt 105 C | 0.267 to 0.369 V | 0.72 to 1.16 | 3.4 to 5.4 MHz | 0.325 to 0.412 V | 0.93 to 1.02 | 4.3 to 4.8 MHz |
| ss -20 C | 0.200 to 0.353 V | 0.07 to 1.51 | 0.3 to 7.1 MHz | 0.309 to 0.388 V | 0.73 to 1.13 | 3.4 to 5.3 MHz |
| ss 105 C | 0.242 to 0.353 V | 0.54 to 1.22 | 2.6 to 5.8 MHz | 0.309 to 0.394 V | 0.90 to 1.03 | 4.2 to 4.8 MHz |
| ff -20 C | 0.282 to 0.380 V | 0.58 to 1.27 | 2.7 to 5.9 MHz | 0.341 to 0.416 V | 0.90 to 1.03 | 4.2 to 4.8 MHz |
| ff 105 C | 0.287 to 0.386 V | 0.82 to 1.12 | 3.9 to 5.3 MHz | 0.341 to 0.431 V | 0.90 to 1.02 | 4.2 to 4.8 MHz |

With the plan's rule the lock point reaches below the low preset at -20 C, into the knee, and no trim
can restore the gain there (the trim spans 1.9 times above its default). With the lock in the upper half
the slope error alone stays within -27% and +13%, and the estimate within 3.4 to 5.3 MHz.

A more linear law would have to move the knee out of the window at every corner and temperature. That
needs a different starving stage (footers of lower threshold, less bypass), which changes the fine range
(now 21.5 to 22.0%, at least 3.2 band steps where the two-band cover needs about 2) and the spread s on
which both range rows rest. Every condition would have to be proven again, while the upper half already
keeps the slope within -27% and +13% of its calibrated value with no change to the ring.

Points that stay open:

- The bandwidth figures above are scaled, not simulated. The model rows bandwidth_low, bandwidth_high and
  phase_margin must be run at lock points across the upper half.
- Temperature drift between hops moves the lock point. Over the whole 125 C swing at a fixed band the
  lock point leaves the window (tt in both directions) or ends at g = 0.33 (ff, from 105 to -20 C). Only a
  new band search restores it.
- At Kvco/f near 1.1 the trim lands near 5, where one step is 20% of the current, against the plan's
  ±6% at trim 8. A unit current near 1.75 uA would bring the trim back to 8.

## CPU time

One bench run, 2026-12-20. The Newton iterations are fixed by the deck, and the CPU time per iteration
on this shared machine ranged from 0.9 to 1.35 ms while other benches ran.

| Condition | Runs | Newton iterations | CPU, ring_spread.sh | CPU, signoff sim |
|---|---|---|---|---|
| tt -20 C | 112 | 215,097 | 223 s | 225 s |
| tt 105 C | 102 | 187,953 | 202 s | 200 s |
| ss -20 C | 102 | 191,753 | 214 s | not run |
| ss 105 C | 92 | 165,704 | 188 s | not run |
| ff -20 C | 116 | 230,436 | 304 s | 246 s |
| ff 105 C | 107 | 202,935 | 274 s | 220 s |

The earlier sweep took about 9 minutes at tt (547 s before the 1 GOhm shunt). At tt and ss the bench is
under 4 minutes in every run. At ff it runs the most bands (23 and 21). ff at 105 C took 220 s at
1.1 ms per iteration and 274 s at 1.35 ms. ff at -20 C took 246 s and 304 s, so it is over the budget by
a few percent, and by more on a loaded machine. Ten-period runs at 50 steps a cycle over
the bands that serve leave about 55 points a cycle and 4 iterations a point, so little more can be cut
without fewer bands or vctrl points.

Not run: the whole `signoff run`, the crossings of the specification's ranges, and double wire load. The
tuning plot was not drawn again.

## Shorter runs

We cut each run of the walk from about nine simulated periods to about six. The frequency is now taken
from the 4th to the 7th rising crossing of n1 instead of the 3rd to the 10th, and the run ends 0.2 to
0.35 periods after the 7th crossing. The walk, the five vctrl points, the step rule (50 steps a cycle or
more, 5 ps at most), the loads, the checks and the printed figures are unchanged. The bench made 92 to
116 runs a condition, and no run was repeated at any condition.

### Where the time went

In the bench's run at ff, -20 C before the change (2026-12-21, `benches/ring` through
`tools/corner_env.sh`, fast build), the walk made 116 runs (115 rows and one excluded band) with 230,474
Newton iterations. A run is about 51 time points a cycle at about 4 iterations a point, and each run's
own operating point takes about ten iterations. The first run (band 16 at 0.45 V, wide period bounds)
costs about two ordinary runs. The gmin-stepped operating point in the shell took 0.65 s (stock build).
The simulated periods therefore set the time, and with 50 steps a cycle and every serving band at five
points they were the only large saving left.

### Settling

A plain deck of the bench's circuit and start (its own operating point, the 20 fC kick) ran 7 runs of 31
periods at 50 steps a cycle at ff, -20 C (band 16 at 0.20, 0.341 and 0.45 V, bands 11 and 30 at 0.20 and
0.45 V, fast build). From the 12th to the 20th crossing the frequency agrees with the 20th to 30th
within 0.007%, so the later window is taken as settled. The early periods are short. At band 11, 0.20 V
the periods from the 3rd crossing on read 1.05, 0.32, 0.14, 0.06 and 0.05% short, as the floating bank
nodes and pbias settle. `tools/ring_settling.sh` repeats the comparison at bands 8, 16, 24 and 31, 0.20
and 0.45 V, for 30 rising crossings at 1.8 ps, and `ashvel_measure window-error` gives the frequency of
a crossing window against crossings 20 to 30. Its runs of 2026-12-21 (fast build):

| Condition | Window | Band 8 | Band 16 | Band 24 | Band 31 | Largest |
|---|---|---|---|---|---|---|
| ff -20 C, 0.20 V | 3rd to 10th | +0.419% | +0.080% | +0.018% | +0.007% | |
| ff -20 C, 0.45 V | 3rd to 10th | +0.510% | +0.116% | +0.041% | +0.028% | +0.510% |
| ff -20 C, 0.20 V | 4th to 7th | +0.332% | +0.044% | +0.008% | 0.000% | |
| ff -20 C, 0.45 V | 4th to 7th | +0.440% | +0.072% | +0.033% | +0.025% | +0.440% |
| ss 105 C, 0.20 V | 3rd to 10th | +0.357% | +0.088% | +0.020% | -0.002% | |
| ss 105 C, 0.45 V | 3rd to 10th | +0.372% | +0.086% | +0.018% | -0.002% | +0.372% |
| ss 105 C, 0.20 V | 4th to 7th | +0.329% | +0.075% | +0.017% | -0.006% | |
| ss 105 C, 0.45 V | 4th to 7th | +0.344% | +0.067% | +0.013% | -0.005% | +0.344% |

Leaving out one more period removes more of the start than the shorter window loses, so the new window
reads closer to the settled frequency than the old one in every run but band 31 at ss, 105 C, where both
are within 0.006%. Starting at the 2nd crossing instead would read 0.6 to 1.4% high (ff, -20 C, the same
7 runs), so the number of settling periods could not be cut. Band 8 is the deciding band at ff, -20 C.
In the plain-deck runs band 11 at 0.45 V, two bands from the fastest that serves there, read 0.25% high
with the new window and 0.31% with the old one.

### Tuning table before and after

`ashvel_measure table-shift` compares the 115 points of the tuning table at ff, -20 C from the bench
before the change and after it (2026-12-21, `benches/ring` through `tools/corner_env.sh`, fast build).
The largest change is -0.097% (band 9, 0.341 V) and the mean -0.034%. The stock run of the same
condition through signoff gave exactly the table of the fast run. Changes of the printed figures:

| Figure | Before | After |
|---|---|---|
| two_band_low_ghz | 3.4975 | 3.4976 |
| two_band_high_ghz | 8.5279 | 8.5221 |
| fine_range_min_pct | 21.48 | 21.50 |
| band_step_max_pct | 5.14 | 5.13 |
| ring_power_b16_mid_mw | 5.643 | 5.634 |
| kvco_f_min_per_v | 0.1568 | 0.1549 |
| kvco_f_max_per_v | 1.2149 | 1.2171 |
| slope_ratio_max | 8.657 | 8.720 |

The frequencies move by less than 0.1%. The slopes between the window end and the low preset take the
difference of two frequencies less than 1% apart, so they move by up to 1.8% (slope_min_b29_ghz_per_v).

### Results

Stock ngspice, 2026-12-21, `make build && FARM_NGSPICE=0 signoff sim signoff/ashvel.toml ring --corner
X` for X = tt, ss and ff. signoff runs the two temperatures of one corner at once, so each call ran two
ngspice processes, while the other worktrees ran their own benches (load average 2.7 to 4.0 on 8 cores).
CPU is the bench's bench_cpu_s, and the wall time is that of the bench's own run folder.

| Condition | Bands run | two_band_low_ghz | two_band_high_ghz | Newton iterations | Before (2026-12-20) | CPU | Wall |
|---|---|---|---|---|---|---|---|
| tt -20 C | 7 to 28 (22) | 3.4595 | 8.3740 | 144,986 | 215,097 | 158.8 s | about 159 s |
| tt 105 C | 5 to 24 (20) | 3.4114 | 8.2113 | 126,634 | 187,953 | 136.9 s | about 137 s |
| ss -20 C | 4 to 23 (20) | 3.4371 | 8.3079 | 129,307 | 191,753 | 139.1 s | 139 s |
| ss 105 C | 2 to 19 (18) | 3.4520 | 8.2775 | 111,682 | 165,704 | 122.7 s | 122 s |
| ff -20 C | 9 to 31 (23) | 3.4976 | 8.5221 | 154,982 | 230,436 | 146.9 s | 147 s |
| ff 105 C | 7 to 27 (21) | 3.4314 | 8.2801 | 136,985 | 202,935 | 133.0 s | 133 s |

Both range rows are met at all six conditions, with the same bands as before. The Newton iterations fell
by 32.5 to 32.8% at every condition. The CPU time per iteration was 0.95 to 1.10 ms, and at the 1.35 ms
of the most loaded run on record the slowest condition (ff, -20 C) would take 209 s. The tt folder was
copied before its file times were kept, so its wall times are the CPU times of runs that each had a core
to themselves, and the sim call at tt took 160 s.

| Condition | Fine range, least | Band step, largest | Fine range in band steps, least | Ring power, band 16, mid preset |
|---|---|---|---|---|
| tt -20 C | 21.69% | 5.57% | 3.65 | 3.612 mW |
| tt 105 C | 22.06% | 5.83% | 3.52 | 3.499 mW |
| ss -20 C | 21.76% | 5.77% | 3.51 | 2.276 mW |
| ss 105 C | 21.81% | 6.34% | 3.22 | 2.217 mW |
| ff -20 C | 21.50% | 5.13% | 3.97 | 5.634 mW |
| ff 105 C | 21.78% | 5.76% | 3.54 | 5.415 mW |

The spread s from `tools/ring_spread.sh build/ring_spread` (bands 0, 16 and 31 at 0.325 V, now over the
same 4th to 7th crossings, fast build, 2026-12-21) is 1.5175 at band 0, 1.4182 at band 16 and 1.3761 at
band 31, against 1.517, 1.419 and 1.376 with the old window.

Not run: the whole `signoff run`, `make ring-spread` with its bench runs, double wire load and the
crossings of the ranges.