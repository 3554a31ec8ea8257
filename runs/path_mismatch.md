# Path mismatch over mismatch seeds

With injection on, the tracking loop settles where the ring drifts by D = beta m / (1 - beta) a
reference cycle, m being the mismatch between the injection path (ref_buffer, injector, ring stage 1,
retimer to div_pfd) and its replica (ref_buffer, ref_delay to the detector's ref input). The spur
budget holds D plus the detector's balance point under 3 ps. In the design, ref_delay is a 1/32 copy of
ring stages 1 and 2 and of the retimer, matched by trimming. The retimer change and the pulse-gate
change below were measured on the injector bench and are kept on the branch `pathm`, but neither is in
the design: the loop bench could not run with the first (section "Loop bench with the clock inverter"),
and the second was taken back out. These runs put a threshold offset on every device of the path and measure m and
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

The runs of the sections marked "before" were made on 2026-12-22 with FARM_NGSPICE=1, two ngspice
processes at a time, on a machine shared with other ngspice runs (load average 13 on 8 cores at one
reading). CPU seconds are from the script, for 21 decks a corner.

## Results before the retimer change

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

## Where the spread came from, before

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

## Not met before

The spur budget with m at 3 sigma is missed at ss (5.53 ps against 3 ps) and at tt (5.01 ps).
ref_delay was not resized, so the seeds were not run again, and the nominal m at ff and the crossings
were not rerun either.

The split points at the retimer and its copy rather than at the trimmed replica devices. Growing the
copy alone would leave the real retimer's own spread, so the next step is a larger retimer output stage
(Np4, Nn4, Nn5) and detector buffer (Npp, Npn) with the replica's copy grown to match,
about 16 times the area for a quarter of the sigma, and a check of the retimer's setup margin and the
divider's load after it.

## Not run before

- ff, the crossings and N = 16 and 30 over seeds.
- Offsets on cp_bias, whose refbias rail is shared by the real path and the replica.

## Retimer with a clock inverter (2026-12-23)

The split above put most of the spread on the retimer and its copy. We then offset one device at a
time by +25 mV, with every other device nominal, in the deck that `tools/path_mismatch.sh` builds (lag
0 alone, 3.8 ns), at ss. `tools/path_offset.sh` now makes that run. The shift is m less the nominal m of the same design, and the sigma is the
shift scaled to the device's own 25 mV/sqrt(nfin L/20 nm).

| Device | Fins | Shift per +25 mV | Sigma of m from it |
|---|---|---|---|
| retimer Nn4, gate on n2 | 3 | +2.24 ps | 1.29 ps |
| ref_delay Nn4, gate on r2 | 3 | -2.14 ps | 1.23 ps |
| retimer Npp | 2 | +1.03 ps | 0.73 ps |
| retimer Nn5, Np4, Npn, Np1, Nn3 | 1 to 3 | +0.10 ps or less | under 0.07 ps |
| ref_buffer Ninj_p, Npfd_p | 14 | +0.49, -0.51 ps | 0.13 ps each |

Those runs are on the design before this change. The ring's edge on n2 crosses the threshold at
about 11 mV/ps at ss, so the first gate on it turns its offset into time. With the shifts above and
the drawn offsets of seeds 6 and 8, the retimer's share of the ring and retimer group of the split
above is about -3.65 and -1.90 ps, which leaves -0.4 and -0.1 ps on the ring.

The retimer now senses n2 with an inverter of 32/16 fins and runs the flop from a sharp copy of it, and
ref_delay carries exactly the same devices on r2, where the inverter takes the place of the old stage 3
load.

| Device | Before | Now |
|---|---|---|
| First gate on n2 (and on r2) | Nn4, 3 fins | Nck1n/Nck1p, 32/16 fins, then Nck2n/Nck2p 12/12 fins |
| Clock load on n2 | 8 fins (Np1, Np3, Nn3, Nn4) | 48 fins |
| Np3, Nn2, Nn3 (on the buffered clock) | 1, 2, 2 fins | 3, 8, 12 fins |
| Np4, Nn4, Nn5 | 2, 3, 3 fins | 4, 6, 8 fins |
| Npp, Npn | 2, 2 fins | 12, 6 fins |
| ref_delay stage 3 load on r2 (Ns3n/Ns3p) | 11/11 fins at 40 nm | none |
| ref_delay stage 2 copy (inverter, footer, header) | 1/32 (32, 6 + 9, 6 + 9 fins) | 1/24 (43, 8 + 12, 8 + 12 fins) |
| ref_delay pull-down Npull | 76 fins | 24 fins |

The clock inverter's copy slowed the replica at ss and widened the spread of the nominal m, so the
stage 2 copy went to 1/24 and the pull-down was trimmed again (`doc/failures.rst`). The extra 40 fins
on n2 slow the ring by 0.31% at ss, band 6, 0.30875 V (6.0692 GHz against 6.0878 GHz, runs without
mismatch).

On the final design (`tools/path_offset.sh ss FOLDER "retimer.DEVICE=0.025"`, nominal m 1.625 ps):

| Device | Fins | Shift per +25 mV | Sigma of m from it |
|---|---|---|---|
| retimer Nck1n, gate on n2 | 32 | +1.66 ps | 0.29 ps |
| retimer Nck1p, gate on n2 | 16 | -0.47 ps | 0.12 ps |
| retimer Nn4 | 6 | +0.39 ps | 0.16 ps |
| retimer Npp | 12 | +0.33 ps | 0.10 ps |

That is about 0.37 ps a sigma for the retimer and, if the copy is the same, 0.52 ps for both, against
about 2.1 ps before.

The same one-device runs on the first cut of this change (inverter of 24/24 fins, nominal m 4.08 ps at
ss) give the next contributors:

| Device | Fins | Shift per +25 mV | Sigma of m from it |
|---|---|---|---|
| injector Ng1, gate on ref_inj | 3 | +1.23 ps | 0.71 ps |
| ref_delay Ng1, its copy | 3 | -1.18 ps | 0.68 ps |
| injector Npdrv1 | 3 | +0.85 ps | 0.49 ps |
| ref_buffer Ninj_sp, starved source | 78 | +2.96 ps | 0.34 ps |
| injector Ndrv2 | 9 | +0.63 ps | 0.21 ps |
| injector Ng2, Ng3, Npdrv3, Npull | 3 to 100 | +0.33 ps or less | 0.06 ps or less |
| ref_delay Npre | 4 | +0.01 ps | under 0.01 ps |

Together with the copies that were not run (Npdrv1, Ndrv2 and the held gate in ref_delay, Npfd_sp in
ref_buffer) these come to about 1.3 ps a sigma, close to the 1.31 ps that the seeds below show at ss. Growing Ng1 to 12
fins and Npdrv1 to 6 in the injector and its copy widened the injector pulse to 33.8 ps at tt and
27.0 ps at ff (25.6 and 20.7 ps before), so that step was taken back out.

`tools/path_mismatch.sh build/path_mismatch_d1` on commit "Retimer: wide clock inverter on n2, larger
output stage and detector buffer; ref_delay copies them, stage 2 copy at 1/24, pull-down re-trimmed",
2026-12-23, FARM_NGSPICE=1, two ngspice processes at a time on a machine shared with other ngspice runs
(load average 4.5 to 6.6 on 8 cores at the readings).

| Corner | m nominal | m mean | m sigma | abs(mean) + 3 sigma | beta mean (sigma) | D at 3 sigma | Balance point, worst | D plus balance | Budget | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0.665 V, 105 C | 1.63 ps | 1.36 ps | 1.31 ps | 5.28 ps (9.20 before) | 0.3202 (0.0028) | 2.49 ps | 1.16 ps | 3.65 ps | under 3 ps, missed | 2695 s |
| tt, 0.70 V, 25 C | -0.15 ps | -0.36 ps | 1.16 ps | 3.83 ps (9.04 before) | 0.3393 (0.0044) | 1.97 ps | 0.35 ps | 2.32 ps | under 3 ps, met | 2740 s |

The balance point is the worst of the pump over 0.20 to 0.45 V, as before (`runs/pump_balance.md`, not
rerun). The sigma fell 2.2 times at ss and 2.1 times at tt. At ss m at 3 sigma is 1.4 ps over the
3.87 ps that the budget allows. Seed 16 failed at tt with no operating point (time step too small at
the initial time point, at node bias_en), so the tt figures are over 19 seeds. It was not run again.
The injector pulse passes 35 ps in seeds 1, 4, 7 and 12 at ss, as it did before the change, since
the injector was not changed.

Seeds (m in ps, beta, injector pulse width in ps):

| Seed | ss m | ss beta | ss width | tt m | tt beta | tt width |
|---|---|---|---|---|---|---|
| 1 | 1.872 | 0.3164 | 35.67 | -0.070 | 0.3387 | 27.47 |
| 2 | 0.556 | 0.3194 | 31.79 | -0.883 | 0.3390 | 24.88 |
| 3 | -0.060 | 0.3261 | 24.59 | -1.547 | 0.3217 | 16.16 |
| 4 | 3.737 | 0.3180 | 36.71 | 1.396 | 0.3400 | 28.47 |
| 5 | 1.527 | 0.3204 | 32.32 | -0.584 | 0.3394 | 24.57 |
| 6 | -1.082 | 0.3219 | 31.76 | -2.401 | 0.3409 | 24.66 |
| 7 | 1.648 | 0.3157 | 37.45 | 0.098 | 0.3397 | 30.27 |
| 8 | 0.088 | 0.3199 | 34.35 | -1.437 | 0.3414 | 26.96 |
| 9 | 1.020 | 0.3170 | 34.23 | -0.666 | 0.3386 | 26.49 |
| 10 | 1.869 | 0.3238 | 29.05 | -0.055 | 0.3401 | 22.32 |
| 11 | 1.395 | 0.3217 | 32.71 | -0.355 | 0.3410 | 24.24 |
| 12 | 1.216 | 0.3151 | 37.53 | -0.491 | 0.3386 | 29.02 |
| 13 | 1.222 | 0.3203 | 31.54 | -0.354 | 0.3398 | 24.63 |
| 14 | 1.618 | 0.3211 | 30.74 | 0.094 | 0.3406 | 24.06 |
| 15 | -0.720 | 0.3222 | 32.27 | -2.257 | 0.3418 | 25.17 |
| 16 | 1.735 | 0.3196 | 32.06 | failed | | |
| 17 | 0.894 | 0.3200 | 33.19 | -0.647 | 0.3406 | 27.05 |
| 18 | 2.631 | 0.3208 | 34.27 | 0.961 | 0.3406 | 27.12 |
| 19 | 4.417 | 0.3211 | 32.49 | 2.412 | 0.3416 | 25.87 |
| 20 | 1.637 | 0.3234 | 33.78 | -0.053 | 0.3429 | 25.28 |

## Wider pulse gate with a faster pulse end (2026-12-23, taken back out)

The pulse starts through Ng1 (gb falling) and Npdrv1 (g1 rising), and it ends when d3 falls, through
Npg2 (gb rising) and Ndrv1 (g1 falling). Growing the start devices loads gb, so this attempt made the
end devices stronger as well and moved the width back with the starved source Nx1. ref_delay carried
exactly the same sizes in its pulse gate, and its held gate took the sizes of the pulse gate.

| Device | Kept design | This attempt |
|---|---|---|
| Ng1 (and Nhn1 in the held gate) | 3 fins | 12 fins |
| Npdrv1 (and Nphdrv1) | 3 fins | 6 fins |
| Npg2 (and Nhg2) | 2 fins | 6 fins |
| Ndrv1 (and Nhdrv1) | 3 fins | 6 fins |
| Nd3 / Npd3 | 2 / 2 fins | 4 / 1 fins |
| Nx1 | 26 fins | 18 fins |

The faster end alone, with Nx1 at 26 fins, cut the pulse at tt to 19.4 ps (m 0.15 ps). With Nx1 at
18 fins the runs without mismatch (`tools/path_offset.sh CORNER FOLDER "" "-5 0 5"`, 2026-12-23,
FARM_NGSPICE=1) gave:

| Corner | Pulse width | beta | m nominal |
|---|---|---|---|
| ff, 0.735 V, -20 C | 22.03 ps | 0.3825 | -0.44 ps |
| tt, 0.70 V, 25 C | 26.48 ps | 0.3411 | 0.11 ps |
| ss, 0.665 V, 105 C | 32.37 ps | 0.3217 | 1.93 ps |

So the pulse (20 to 35 ps), beta (0.2 to 0.4) and the nominal m (+-2 ps) were met at the three
corners without a new trim of the replica pull-down. The crossings were not run.

The seeds were run at ss alone with the lag sweep cut to e = 0 (`PATH_MISMATCH_CORNERS=ss
PATH_MISMATCH_LAGS=0 tools/path_mismatch.sh build/pm3/seeds`, 2026-12-23, FARM_NGSPICE=1, one or two
ngspice processes at a time as the machine's load allowed, 1592 CPU s for 21 decks), so the beta of
the seeds was not measured and D uses the nominal beta.

| Corner | m nominal | m mean | m sigma | abs(mean) + 3 sigma | beta | D at 3 sigma | Balance point, worst | D plus balance | Budget |
|---|---|---|---|---|---|---|---|---|---|
| ss, 0.665 V, 105 C | 1.93 ps | 1.73 ps | 1.14 ps | 5.16 ps (5.28 kept design) | 0.3217 (nominal) | 2.45 ps | 1.16 ps | 3.61 ps | under 3 ps, missed |

The sigma fell from 1.31 to 1.14 ps, much less than the one-device split promised (about 1 ps of
sigma on Ng1 and Npdrv1 in both paths). The mean m rose by 0.37 ps and took back most of the gain, and
the 3 sigma figure fell by 0.12 ps only. Seeds 3 and 15, low before, came up towards the mean, but the three worst seeds (4, 18 and 19)
moved by less than 0.65 ps, so their offset lies outside the pulse gate. The held gate, Ndrv2, Npfd_sp
and the ring's header bias replica were not split. The pulse width over the seeds spread 24.96 to
39.93 ps (24.59 to 37.53 ps in the kept design), and seeds 4, 7 and 12 passed 35 ps.

Because the budget was missed, the injector and ref_delay went back to the sizes of the retimer change,
and the tt seeds were not run.

Seeds at ss (m and pulse width in ps, kept design from `build/path_mismatch_d1`):

| Seed | m, kept design | m, this attempt | Width, kept design | Width, this attempt |
|---|---|---|---|---|
| 1 | 1.872 | 2.398 | 35.67 | 33.65 |
| 2 | 0.556 | 0.444 | 31.79 | 31.56 |
| 3 | -0.060 | 1.524 | 24.59 | 24.96 |
| 4 | 3.737 | 3.490 | 36.71 | 35.53 |
| 5 | 1.527 | 2.301 | 32.32 | 31.58 |
| 6 | -1.082 | -0.733 | 31.76 | 30.68 |
| 7 | 1.648 | 2.043 | 37.45 | 39.93 |
| 8 | 0.088 | 0.834 | 34.35 | 33.88 |
| 9 | 1.020 | 1.164 | 34.23 | 32.58 |
| 10 | 1.869 | 1.734 | 29.05 | 27.14 |
| 11 | 1.395 | 1.871 | 32.71 | 31.15 |
| 12 | 1.216 | 1.283 | 37.53 | 35.88 |
| 13 | 1.222 | 1.698 | 31.54 | 29.76 |
| 14 | 1.618 | 1.158 | 30.74 | 30.01 |
| 15 | -0.720 | 0.708 | 32.27 | 32.53 |
| 16 | 1.735 | 1.657 | 32.06 | 30.75 |
| 17 | 0.894 | 1.221 | 33.19 | 34.31 |
| 18 | 2.631 | 3.274 | 34.27 | 34.75 |
| 19 | 4.417 | 4.478 | 32.49 | 32.83 |
| 20 | 1.637 | 2.112 | 33.78 | 34.36 |

### Where seed 19 comes from (kept design)

Seed 19 is the worst seed at ss in both designs, so it was split on the kept design, at ss and e = 0
(`PATH_MISMATCH_CORNERS=ss PATH_MISMATCH_SEEDS=19 PATH_MISMATCH_LAGS=0 PATH_MISMATCH_NOMINAL=0
PATH_MISMATCH_KEEP=REGEX tools/path_mismatch.sh FOLDER`, 2026-12-23, FARM_NGSPICE=1). The four cell
runs went at once, four ngspice processes for about 90 s on a machine with eight others running, and
the rest one at a time. The shift is m less the nominal 1.625 ps, against 2.79 ps for every device.

| Offsets on | m | Shift |
|---|---|---|
| ref_buffer | 2.152 ps | +0.53 ps |
| injector | 1.699 ps | +0.07 ps |
| ring_vco and retimer | 1.832 ps | +0.21 ps |
| ref_delay | 3.607 ps | +1.98 ps |
| ref_delay replica n1, stage 2 and header bias (Npre, Npull, Ns1*, Nf1*, Nkeep, Ns2*, Nf2*, Nh2*, Nhrep_*, Nhbias_cap) | 2.947 ps | +1.32 ps |
| ref_delay retimer copy (Nx2*, Nck*, Nrc_*, Np4, Nn4, Nn5, Npp, Npn, Ncp, Ncn) | 1.816 ps | +0.19 ps |
| ref_delay header bias pair alone (Nhrep_n, Nhrep_p) | 2.511 ps | +0.89 ps |

The cells add up to 2.79 ps. In this seed the 1-fin header bias pair of the replica (drawn at -22.8
and +26.1 mV, 17.7 mV a sigma at 40 nm) carries a third of the shift, which no change to the pulse gate
could move. It is 1/8 of the ring's own bias replica, and a full-size copy would have about a third of
its sigma. That was not tried, and the pair was not split in other seeds.

## Loop bench with the clock inverter (2026-12-23, taken out of the design)

The retimer with the clock inverter was merged with the second flag design and the pump of run 6 and
run through the loop bench (`FARM_NGSPICE=1 signoff sim signoff/ashvel.toml loop --corner C`, from
02:37, on a machine shared with other runs).

- At ff every ring run of the band search stopped once with a time step too small and ran at 0.9 of
  its step limit, and the first core run of the search stopped at both limits (at 0.14 and 0.48 ns,
  trouble reported at the reference driver's node ref_mid). The same core deck with the retimer before
  the change put back, and nothing else changed, ran to its end at the first limit. A ring deck that
  stopped at 0.64 ns also ran with the old retimer, and with 1 fF on the clock inverter's two output
  nets, but the core deck with those loads still stopped at 0.15 and 0.32 ns.
- At ss the bench ran, but the fallback loop settled with a detector error of -4.83 ps and the
  injection probe read beta 0.403. The same merge without the retimer change (run in the same hour)
  settled at 0.19 ps with a probe beta of 0.354. The injector bench had given a nominal m of 1.63 ps
  at ss with the change, so the -5 ps shift is not the m of that bench. Its cause was not found. The
  output glitch on div_pfd (under 0.11 V) and the steeper detector-buffer edge are the first things to
  read in the decks.

The change stays on the branch `pathm` until both are understood.

## Not met

In the design, which carries the retimer before the change, m at 3 sigma is 9.20 ps at ss and 9.04 ps
at tt, and D plus the balance point 5.53 and 5.01 ps (results before the change, above). With the
retimer change alone, on its branch, D plus the balance point at ss is 3.65 ps against 3 ps, so the
spur budget with m at 3 sigma would still be missed at ss and met at tt. What is left is about 1.3 ps a sigma from the injector's pulse
gate, its copy in ref_delay and the starved sources of ref_buffer, which the retimer change did not
touch. Growing Ng1 and Npdrv1 with a faster pulse end kept the pulse within budget but brought the
sigma at ss only to 1.14 ps and D plus the balance point to 3.61 ps, so it was taken back out (section
above). In the worst seed, 19, the replica's 1-fin header bias pair moved m by 0.89 ps of its 2.79 ps,
so a larger header bias replica in ref_delay is the next step, with a split of the other worst seeds. Moving
the nominal m at ss from 1.6 ps toward zero would take about 1 ps off the 3 sigma figure, but the
nominal m at ff (-0.6 ps) leaves little room for it.

## Not run

- ff over seeds, and the crossings and N = 16 and 30 over seeds.
- The one-device split on the final design and on the copies of Npdrv1, Ndrv2 and Npfd_sp, and on
  the held gate and the ring's header bias replica in the worst seeds (4, 18 and 19).
- The wider pulse gate at tt over seeds and at the crossings.
- The loop bench with the new retimer at tt, and any loop run after the stops at ff were understood.
  The spur and D of `runs/crossings.md` and the README are of the retimer before the change.
- Offsets on cp_bias.
