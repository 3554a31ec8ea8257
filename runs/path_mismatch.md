# Path mismatch over mismatch seeds

With injection on, the tracking loop settles where the ring drifts by D = beta m / (1 - beta) a
reference cycle, m being the mismatch between the injection path (ref_buffer, injector, ring stage 1,
retimer to div_pfd) and its replica (ref_buffer, ref_delay to the detector's ref input). The spur
budget holds D plus the detector's balance point under 3 ps. ref_delay is a 1/32 copy of ring stages
1 and 2, matched by trimming, and without mismatch m stays within +-2 ps at every corner and crossing
(`runs/crossings.md`). These runs put a threshold offset on every device of the path and measure m and
beta over the pump bench's seeds.

## How the runs are made

`make path-mismatch` calls `tools/path_mismatch.sh build/path_mismatch`. For each corner it runs
`benches/injector.sp` once without mismatch and once for each seed, with the blocks replaced by a copy
drawn by `ashvel_measure mismatch` (the draw of `benches/lib/mismatch.sh`, 25 mV/sqrt(nfin L/20 nm),
seeds 1 to 20).

- Offsets are on every device of ref_buffer, ref_delay, injector, ring_vco and retimer. cp_bias (one
  refbias rail for all three reference blocks) and the kit inverters of the bench are nominal.
- The band and vctrl are the tuning row nearest 6.0 GHz among the presets at the corner (N = 24): band
  13 at 0.40 V at tt, band 6 at 0.30875 V at ss.
- m is the replica's output less div_pfd at e = 0, and beta is the slope of the ring's advance between
  e = -5 and +5 ps, both as the crossings script reads them.
- The lag sweep is cut to -5, 0 and +5 ps and each run stops at 3.8 ns in place of 5.2 ns. The runs
  without mismatch give what the full deck gave: m 1.914 ps and beta 0.3224 at ss, m -0.367 ps and beta
  0.3417 at tt (full deck at tt on 2026-12-22 with FARM_NGSPICE=1: m -0.367 ps).
- A seed whose run fails is listed and left out of the statistics. `PATH_MISMATCH_KEEP` keeps the
  offsets of a group of devices alone, for the split below.

Every run below was made on 2026-12-22 with FARM_NGSPICE=1, two ngspice processes at a time, on a
machine shared with other ngspice runs (load average 13 on 8 cores at one reading). CPU seconds are from the
script, for 21 decks a corner.

## Results

| Corner | m nominal | m mean | m sigma | abs(mean) + 3 sigma | beta mean (sigma) | D at 3 sigma | Balance point, worst | D plus balance | Budget | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0.665 V, 105 C | 1.91 ps | 0.55 ps | 2.88 ps | 9.20 ps | 0.3219 (0.0028) | 4.37 ps | 1.16 ps | 5.53 ps | under 3 ps, missed | 3200 s |
| tt, 0.70 V, 25 C | -0.37 ps | -1.70 ps | 2.45 ps | 9.04 ps | 0.3402 (0.0044) | 4.66 ps | 0.35 ps | 5.01 ps | under 3 ps, missed | 2698 s |

The balance point is the worst of the kept pump over 0.20 to 0.45 V (`runs/pump_balance.md`). D uses
the mean beta of the same runs. For the budget to hold at ss, m at 3 sigma must stay under 3.87 ps, so
its sigma must come down to about 0.7 ps with the present nominal offset of 1.9 ps, about four times
less than measured.

Seeds (m in ps, beta, injector pulse width in ps):

| Seed | ss m | ss beta | ss width | tt m | tt beta | tt width |
|---|---|---|---|---|---|---|
| 1 | 5.181 | 0.3178 | 35.71 | failed | | |
| 2 | 1.346 | 0.3212 | 31.84 | -0.686 | 0.3405 | 24.87 |
| 3 | -1.981 | 0.3275 | 24.65 | -4.413 | 0.3227 | 16.14 |
| 4 | 2.663 | 0.3195 | 36.73 | -0.178 | 0.3409 | 28.46 |
| 5 | 1.842 | 0.3221 | 32.35 | -0.553 | 0.3403 | 24.56 |
| 6 | -6.533 | 0.3237 | 31.80 | -7.284 | 0.3416 | 24.65 |
| 7 | 1.506 | 0.3176 | 37.50 | -0.614 | 0.3405 | 30.25 |
| 8 | -3.244 | 0.3216 | 34.40 | -5.150 | 0.3422 | 26.95 |
| 9 | 2.040 | 0.3186 | 34.27 | -0.350 | 0.3393 | 26.48 |
| 10 | 3.225 | 0.3258 | 29.10 | 0.624 | 0.3409 | 22.31 |
| 11 | 0.795 | 0.3237 | 32.74 | -0.999 | 0.3420 | 24.24 |
| 12 | -1.431 | 0.3165 | 37.56 | -3.094 | 0.3391 | 29.01 |
| 13 | 0.741 | 0.3223 | 31.58 | -1.124 | 0.3405 | 24.62 |
| 14 | -2.031 | 0.3229 | 30.77 | -3.334 | 0.3418 | 24.04 |
| 15 | -2.719 | 0.3241 | 32.31 | -4.714 | 0.3427 | 25.16 |
| 16 | 2.372 | 0.3214 | 32.10 | 0.306 | 0.3394 | 24.88 |
| 17 | -1.597 | 0.3218 | 33.23 | -3.245 | 0.3416 | 27.04 |
| 18 | 3.132 | 0.3223 | 34.29 | 0.746 | 0.3413 | 27.11 |
| 19 | 3.864 | 0.3226 | 32.54 | 2.269 | 0.3427 | 25.85 |
| 20 | 1.793 | 0.3252 | 33.80 | -0.513 | 0.3439 | 25.27 |

Seed 1 failed at tt, so the tt figures are over 19 seeds. Its first run found no operating point
(time step too small at the initial time point, at the bench's kit driver node k1), and the seed was
not run again.

## Where the spread comes from

The two seeds farthest from the nominal m at ss (6 and 8) were run again at ss with the offsets of one
group of devices kept and the rest removed, at e = 0 alone
(`PATH_MISMATCH_CORNERS=ss PATH_MISMATCH_SEEDS="6 8" PATH_MISMATCH_LAGS=0 PATH_MISMATCH_NOMINAL=0
PATH_MISMATCH_KEEP=REGEX tools/path_mismatch.sh FOLDER`, seven groups). The shift is m less the
nominal 1.914 ps.

| Offsets on | Seed 6 shift | Seed 8 shift |
|---|---|---|
| ref_buffer | -1.35 ps | -0.54 ps |
| injector | +0.01 ps | -1.16 ps |
| ring_vco and retimer | -4.03 ps | -2.02 ps |
| ref_delay pulse and held gates (Nd*, Nx1, Npd*, Npg*, Ng*, N*drv*, Nh*, dummies) | -0.09 ps | +0.37 ps |
| ref_delay replica n1, stage 2, header bias and stage 3 load | -0.72 ps | +0.04 ps |
| ref_delay band banks | +0.04 ps | 0.00 ps |
| ref_delay retimer copy (Nx2*, Nrc_*, Np4, Nn4, Nn5, Npp, Npn, Ncp, Ncn) | -2.35 ps | -2.08 ps |
| Sum of the groups | -8.49 ps | -5.39 ps |
| Every device (seed run above) | -8.45 ps | -5.16 ps |

The groups add up to the full draw within 0.25 ps, so m is close to linear in the offsets. In both
seeds the retimer and its copy in the replica carry most of the shift. Their devices are 1 to 3 fins
at 20 nm (14 to 25 mV a sigma). Most of the ring's devices are 180 fins or more at 40 nm, so in the
ring_vco and retimer group it is most likely the retimer that moves m, but the ring's 8-fin header
bias replica can move it too, and the two were not run apart. The replica's trimmed devices (the 76-fin pull-down, the
11-fin stage 3 load, the single-fin header bias and band switches) move m by less than 0.8 ps in these
seeds. The injector's pulse width spread 24.6 to 37.6 ps over the seeds at ss, but m follows it weakly
(correlation 0.24 over the 20 seeds).

## Not met

The spur budget with m at 3 sigma is missed at ss (5.53 ps against 3 ps) and at tt (5.01 ps).
ref_delay was not resized, so the seeds were not run again, and the nominal m at ff and the crossings
were not rerun either.

The split points at the retimer and its copy rather than at the trimmed replica devices. Growing the
copy alone would leave the real retimer's own spread, so the next step is a larger retimer output stage
(Np4, Nn4, Nn5) and detector buffer (Npp, Npn) with the replica's copy grown to match,
about 16 times the area for a quarter of the sigma, and a check of the retimer's setup margin and the
divider's load after it.

## Not run

- ff, the crossings and N = 16 and 30 over seeds.
- Offsets on cp_bias, whose refbias rail is shared by the real path and the replica.
