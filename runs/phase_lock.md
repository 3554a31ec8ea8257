# Phase-lock flag of the detector

The flag tells the sequencer that the reference and divider edges at the detector fall within about
30 ps of each other. It sits in its own section at the end of `spice/pfd.sp` and leaves the sizes of the
detector's devices as they were. Most of its threshold is the time a copy of a cp_bias current takes to
pull a node down from vdd, so it follows Vgs/R rather than the speed of the logic.

- up and dn each drive a two-fin inverter. A nand of the two taps (`lead`) rises with the leading edge
  and a nor (`lag`) with the lagging one. Both stacks are split into halves of opposite order, so that
  neither side of the detector has the faster input.
- `lead` switches a 7-fin lvt l160 source onto the `ramp` node, which a pmos restores between cycles.
  The source mirrors the `flagbias` diode of cp_bias (4 fins, l640, 2.75 uA) seven times over in W/L.
  Its own drain is most of the ramp's load. Three inverters square the ramp's edge (`lead_late`).
- Flop A, a static master-slave flop, samples `lead_late` on `lag_ck`, six inverters after `lag`. The
  two stages beyond the ramp's own depth take the master's setup, which scales with the logic, back out
  of the threshold. If `lead_late` is still low the edges were close, and `near` is high.
- The master's hold is an inverter and a pass gate. The slave is fed through two inverters and is
  cleared while ra is armed and before the lagging edge, so every decision starts from the same state.
- Flop B takes `near` on the precharge of ra, which follows the falling reference edge, and drives
  `phase_lock`. Its clock comes from rak, the keeper sense of ra, with an equal tap on dak, so that ra
  and da carry no extra load. The flag is therefore stable from one falling reference edge to the next.
- In a cycle without a detector reset (a missing divider edge) flop B gets no clock, and the flag keeps
  the previous cycle's value.
- While pump_en is low, rst holds ra low and rb and db high, so neither flop is clocked, and a 2-fin
  pmos on far and one on flag_b, gated by pump_en, set both flops to the unlocked reading. Every latch
  of the flag then has one DC state, and phase_lock is low until the first decision after the enable.

The third design differs from the second in sizes only. The taps, the nand and nor, the first two ramp
inverters and the first four clock stages went from one fin to two, the flagbias diode from 1 fin at
l160 to 4 fins at l640 (the same W/L on 16 times the area), and the ramp source from 8 fins to 7. The
other changes had brought the threshold at tt down by about 0.6 ps, and dropping the eighth fin raised it
by about 1.2 ps.

| Port | Block | Meaning |
|---|---|---|
| flagbias | pfd, cp_bias | gate of the flag's threshold current, a 4-fin lvt l640 diode at 2.75 uA in cp_bias |

## Bench

`benches/phase_lock.sp` holds pfd, charge_pump and cp_bias as in the balance deck, with the pump output
on a source at 0.325 V, pump_en low at the operating point and high from 0.3 ns, 1 fF of wire on every
net between blocks and 1 fF for the logic's input on `phase_lock`. Reference and divider are 250 MHz clocks from 20 ps source edges through two
kit-sized inverters each. Cycle 0 settles, and each of cycles 1 to 15 has its own divider offset. The
edge difference is measured at the detector inputs at half supply, and the flag is read 0.2 ns after
the falling reference edge and again 3.9 ns after it, just before the next falling edge.

`tools/phase_lock.sh` runs the deck at the offsets 0, +-10, +-20, +-25, +-30, +-35, +-40 and +-50 ps,
then again at seven evenly spaced offsets inside the bracket on each side. The threshold of a side is
the midpoint of the largest edge difference read as locked and the smallest read as unlocked below
it, so it is resolved to 0.3 ps (brackets of 5 ps) or 0.6 ps (brackets of 10 ps). A reading counts
only if it is within 10% of a rail and equal at both reads, and the flag must change once on each
side. Mismatch seeds put a threshold offset of 25 mV/sqrt(nfin*L/20 nm) on every pfd and cp_bias
device (`ashvel_measure mismatch`, seeds 1 to 20, the same draw at tt and ss). cp_bias is drawn
because the flag's current comes from its diode. Steps are limited to 20 ps (`max_step`), with PWL
guard corners around every reference edge. A run that fails is repeated once at 10 ps.

Step limit, checked once at tt on the second design (2026-12-23, FARM_NGSPICE=1), with the offsets
-26.6 to -27.1 ps and 27.9 to 28.6 ps in 0.1 ps steps:

| Step limit | Early side, locked / unlocked | Late side, locked / unlocked |
|---|---|---|
| 1 ps | 26.93 / 27.03 ps | 28.19 / 28.29 ps |
| 20 ps | 26.95 / 27.08 ps | 28.17 / 28.27 ps |

The two limits agree within 0.05 ps on both sides. The order of the offsets no longer matters either:
with a locked (0 ps) or an unlocked (-50 or +50 ps) cycle before each measured one, the late side read
locked at 27.98 ps and unlocked at 28.46 ps, and the early side locked at 26.56 ps and unlocked at
27.08 ps, in both orders. The first design's late side moved by about 3 ps with the step limit and
the second design's first flop by about 5 ps with the order of the offsets, both with a clocked
inverter in the master's hold (`doc/failures.rst`). Neither check was run again on the third design, whose
flops and clock chain have the same circuit.

## Threshold

Runs of 2026-12-23, `tools/phase_lock.sh` with FARM_NGSPICE=1 and three ngspice runs at a time in
place of two (folder `build/p3`). Early is the divider edge first, late the divider edge last. Budget 20
to 40 ps on both sides.

| Condition | Early side | Late side | Met |
|---|---|---|---|
| tt, 0.70 V, 25 C | 27.83 ps | 29.05 ps | yes |
| tt, -20 C | 27.25 ps | 28.42 ps | yes |
| tt, 105 C | 27.20 ps | 29.05 ps | yes |
| ss, 0.665 V, 105 C | 30.35 ps | 32.59 ps | yes |
| ss, -20 C | 31.61 ps | 32.07 ps | yes |
| ff, 0.735 V, -20 C | 24.75 ps | 25.32 ps | yes |
| ff, 105 C | 24.20 ps | 25.36 ps | yes |

Over the corners and temperature ends the threshold spreads from 24.20 to 32.59 ps, 1.35 times, against
1.22 for the second design. The diode is now four times longer than its copy, so the mirror ratio
moves a little with the corner. A trial with the diode at l640 and the copy still at 8 fins read
26.62/27.79 ps at tt, 30.39/31.48 ps at ss, -20 C and 22.94/24.73 ps at ff, 105 C (folder `build/p3a`),
and 7 fins raised tt by about 1.2 ps.

Over 20 mismatch seeds of pfd and cp_bias (same runs):

| Corner | Side | Seeds | Mean | Sigma | Least | Largest | Met |
|---|---|---|---|---|---|---|---|
| tt | early | 20 | 26.76 ps | 2.41 ps | 22.88 ps | 31.69 ps | yes |
| tt | late | 20 | 27.74 ps | 2.66 ps | 22.17 ps | 32.84 ps | yes |
| ss | early | 20 | 30.09 ps | 2.45 ps | 25.52 ps | 34.14 ps | yes |
| ss | late | 20 | 31.52 ps | 3.02 ps | 25.21 ps | 37.79 ps | yes |

Every seed holds the window on both sides at tt and ss. Seed 13 at ss again stopped with a time step
too small before the first reference edge (at 0.09 ns, on bias_en) and was run once more with a 10 ps
step limit, where it read 30.93 ps early and 35.22 ps late (folder `build/p3_s13`). The ss rows include
it. `tools/phase_lock.sh` now repeats a failed run once at 10 ps, and gave the same figures for that
seed (folder `build/p3_tool13`). The least margin is 2.17 ps at tt (seed 4, late side, 22.17 ps) and
2.21 ps at ss (seed 17, late side, 37.79 ps). The sigma is 2.4 to 3.0 ps, not the 2 ps aimed for, so
the margin holds these 20 seeds but not a larger set with any certainty. The late side at ss reaches
40.58 ps at its mean plus 3 sigma.

Splitting each seed's two sides into their mean and half their difference shows where the spread
lies. At tt the mean spreads by 2.33 ps a sigma and the half difference by 1.01 ps (3.27 and 1.22 ps
in the second design). At ss, with seed 13, they spread by 2.29 and 1.53 ps (3.25 and 1.94 ps over 19
seeds in the second design).

The same 20 seeds at tt with only cp_bias drawn and the pfd nominal (folder `build/p3_bias`,
2026-12-23, FARM_NGSPICE=1, three runs at a time) read 23.50 to 31.67 ps early and 25.27 to 32.84 ps
late, a sigma of 2.12 and 2.07 ps, and the mean of the two sides spreads by 2.09 ps. Most of the common
part therefore comes from cp_bias, and about 1.0 ps from the pfd. A least-squares fit of each seed's
mean on the threshold offsets of four cp_bias devices leaves 0.26 ps unexplained and shares the spread
as follows:

| Device | Role | ps per mV | Share of the sigma |
|---|---|---|---|
| Npc_d | core mirror diode, shared with the pump's current | +0.57 | 1.43 ps |
| Npc_4 | flagbias leg of the core mirror | -0.61 | 1.12 ps |
| Nref | reference device, Vgs over R | +0.07 | 1.03 ps |
| Nfd | flagbias diode | +0.12 | 0.27 ps |

The larger diode did its part, since Nfd now adds 0.27 ps. What is left is the reference current itself
(Nref and Npc_d, which set Icp as well) and the 16-fin l160 mirror leg Npc_4. Only Npc_4 belongs to the
flag. A trial with Npc_4 at 32 fins l320 (the same W/L, half the offset) on the same draw of cp_bias
alone at tt (folder `build/p4_bias`, 2026-12-23, FARM_NGSPICE=1) brought the mean's spread over 19
seeds from 2.11 to 1.87 ps and the mean from 27.77 to 27.04 ps. Seed 2 found no operating point there
(time step too small on bias_en), where the 16-fin leg runs. The leg also puts four times its gate
area on core_p, which sets the power-up of cp_bias, and the power-up deck was not run, so the trial
was not adopted. A sigma under 2 ps on both draws needs a threshold that depends less on the
reference current than the ramp does.

The second design (one-fin taps, gates and ramp inverters, a 1-fin l160 diode and an 8-fin copy) read
24.84 to 30.20 ps at the corners and temperature ends, and 19.35 to 34.73 ps at tt and 18.21 to 36.50
ps at ss over the same seeds (sigma 3.4 to 3.9 ps), which missed the window on the early side for
seed 14 at tt and ss and seed 5 at ss (flag deck, 2026-12-23, FARM_NGSPICE=1). The first design, a
chain of four slvt l40 inverters, spread 2.4 times over the corners, from 19.35 ps at ff, -20 C to
45.84 ps at ss, 105 C.

## Detector and pump with the flag

`PUMP_VCP=0.325 tools/pump_balance.sh FOLDER tt ss ff`, FARM_NGSPICE=1, `rshunt=1e10` in
`benches/pump_balance.sp`. The first row is the detector without the flag: tt and ss were run again on
2026-12-23 with the flag's section cut from the pfd (same figures as on 2026-12-22), and ff is the run
of 2026-12-22, because the cut pfd found no operating point at ff. The third design's row is from
folder `build/bal3` (2026-12-23).

| Detector | Balance tt | Balance ss | Balance ff | Reset pulse tt | Reset pulse ss | Reset pulse ff |
|---|---|---|---|---|---|---|
| Without the flag | -0.30 ps | -0.66 ps | -0.39 ps | 32.9 ps | 43.7 ps | 26.5 ps |
| Third design | -0.18 ps | -0.44 ps | -0.26 ps | 32.9 ps | 43.7 ps | 26.5 ps |
| Change | +0.12 ps | +0.22 ps | +0.13 ps | 0.0 ps | 0.0 ps | 0.0 ps |
| Second design | -0.24 ps | -0.55 ps | -0.33 ps | 32.9 ps | 43.7 ps | 26.5 ps |

The third design's two-fin taps double the flag's load on up and dn, and the balance point now moves
by at most 0.22 ps (ss) against the 0.3 ps allowed, where the second design moved it by 0.11 ps.
The reset pulse is unchanged at the 0.1 ps the deck prints. In a trial of the second design, one-fin inverters
on ra and da in place of the keeper-sense taps read -0.21, -0.55 and -0.31 ps and a reset pulse of
33.3, 44.1 and 26.8 ps in the same sweep.

The first design's taps on rb, db, dl1, ra and da moved the balance point by +0.07, +0.17 and +0.57 ps
and lengthened the reset pulse by 0.9 to 1.2 ps (44.9 ps at ss).

The pump bench at ss on the second design (`make build`, then `FARM_NGSPICE=1 signoff sim
signoff/ashvel.toml pump --corner ss`, 2026-12-23, nothing else running) gave static_phase_error_ps
6.83 (mean -0.33 ps, sigma 2.17 ps, 762 CPU s) against 7.05 ps in the fresh-clone CI of 2026-12-22 at
22:27, which ran with the stock ngspice. The pump bench was not run on the third design.

## Reset while the pump is off (2026-12-24)

The slaves of flops A and B were latch loops with nothing to set them, so the operating point of a deck
that holds the detector had two solutions. At ss, -20 C the model bench's balance deck stopped on a
singular matrix at lag_ckb (Design review, review of the loop model, finding 36), and the decks had
held a locked reading by nodesets. pump_en low now sets both flops to the unlocked reading through a
2-fin pmos on far and one on flag_b. Each overpowers a hold whose pull-down is a stack of two one-fin
nmos. rst holds ra low while the pump is off and up and dn idle, so flop A's master is open onto
lead_late and flop B's master onto near, and every latch of the flag has one DC state. The detector
deck of the model bench, `benches/pump_balance.sp` and `benches/phase_lock.sp` solve their operating
point with pump_en low, from nodesets of that state, and raise pump_en through its 10 kOhm at 0.3 ns,
before the first reference edge. rshunt 1e10 stays in all three (see the detector deck for the runs
without it).

An operating point from nodesets of the locked reading with pump_en low landed on the reset state
(far and flag_b at the supply, phase_lock at 0) at ss, ff and every crossing; at tt that operating
point did not solve. In a detector deck of five coincident cycles with pump_en held low from 10 to
12 ns, the locked flag read 0 after 2 ns with far and flag_b at the supply, and the next decision read
locked again, at tt, ss, ff, ss_cold, ss_low_passives and ff_high_passives (FARM_NGSPICE=1).

Before is a copy of the tree at commit 3ee4ccb and after is commit 4f3b109, run the same day with
FARM_NGSPICE=1:

| Figure | Run | tt | ss | ff |
|---|---|---|---|---|
| Flag threshold, early / late, before | `tools/phase_lock.sh` | 27.82 / 29.05 ps | 30.35 / 32.59 ps | 24.75 / 25.33 ps |
| Flag threshold, early / late, after | same | 27.82 / 29.05 ps | 30.35 / 32.59 ps | 24.75 / 25.33 ps |
| Flag threshold, model bench's search, before | detector deck | 27.99 / 28.58 ps | 30.36 / 32.51 ps | 24.76 / 25.31 ps |
| Flag threshold, model bench's search, after | same | 27.99 / 28.58 ps | 30.37 / 32.51 ps | 24.76 / 25.31 ps |
| Reset pulse, balance at 0.325 V, before | `PUMP_VCP=0.325 tools/pump_balance.sh` | 32.9 ps, -0.27 ps | 43.7 ps, -0.55 ps | 26.5 ps, -0.29 ps |
| Reset pulse, balance at 0.325 V, after | same | 32.9 ps, -0.27 ps | 43.7 ps, -0.55 ps | 26.5 ps, -0.29 ps |
| Up and dn both high, balance at the mid preset, before | detector deck | 37.31 ps, -0.280 ps | 50.10 ps, -0.753 ps | 29.91 ps, -0.172 ps |
| Up and dn both high, balance at the mid preset, after | same | 37.31 ps, -0.281 ps | 50.10 ps, -0.753 ps | 29.91 ps, -0.172 ps |
| rst width, path check, before / after | `benches/pump_check.sp` | 32.64 / 32.64 ps | 43.47 / 43.47 ps | 26.14 / 26.14 ps |

The flag deck at ss, -20 C read 30.99 / 32.06 ps before and after. The balance points at 0.325 V
differ from the third design's row above (-0.18, -0.44 and -0.26 ps) by up to 0.11 ps on both trees, so
that difference is not from the reset. The benches that hold the detector, against the README's
figures from the fresh-clone CIs of 2026-12-23 (stock ngspice):

| Bench | Figure | Before | After |
|---|---|---|---|
| pump, tt | static_phase_error_ps | 4.12 ps | 4.12 ps (mean -0.67 ps, sigma 1.15 ps, 824 CPU s), commit ff7cb09, 2026-12-24 from 05:07 |
| loop, tt | fallback pulled in, settled error | cycle 175, 0.47 ps | cycle 175, 0.469 ps |
| loop, tt | transistor checks against the fallback error | 0.03 and 0.41 ps | 0.034 and 0.407 ps |
| loop, tt | fallback pair removed, oscillator core | 0.77, 0.77 | 0.772, 0.767 |
| loop, tt | injection step removed, phase model, first cycle | 1.02, 1.03, 0.35 | 1.017, 1.026, 0.351 |
| loop, tt | probe beta, spur run from the fallback error | 0.38, 0.08 ps | 0.384, -0.080 ps |
| loop, tt | spur, power | -35.91 dBc, 3.88 mW | -35.91 dBc, 3.88 mW |
| loop, tt | model against transistors, fallback / injection | 1.24 / 12.30% | 1.24 / 12.30% |
| pump, ff | static_phase_error_ps | 3.39 ps | 3.39 ps (mean -0.76 ps, sigma 0.88 ps, 1035 CPU s), commit ff7cb09 |
| pump_enable, tt / ss / ff | largest vctrl change in the first cycles after the enable, before / after the same day | 0.0210 / -0.0479 / 0.0326 mV | 0.0211 / -0.0479 / 0.0325 mV |
| loop, ff | fallback pulled in, settled error | cycle 100, 0.301 ps (`runs/loop_corners.md`, run 11) | cycle 100, 0.294 ps |
| loop, ff | transistor checks against the fallback error | -0.06 and 0.25 ps | -0.90 and 0.94 ps |
| loop, ff | fallback pair removed, oscillator core | 0.955, 0.844 | 0.955, 0.844 |
| loop, ff | injection step removed, phase model, first cycle | 1.013, 1.016, 0.323 | 1.016, 1.014, 0.323 |
| loop, ff | probe beta, spur run from the fallback error | 0.406, -0.06 ps | 0.406, +0.24 ps |
| loop, ff | spur (D in the two halves), power | -35.57 dBc (2.15 / 2.09 ps), 6.13 mW | -35.06 dBc (2.28 / 2.20 ps), 6.13 mW |
| loop, ff | model against transistors, fallback / injection | 10.36 / 11.03% (CI) | 10.36 / 11.02% |

The whole sweep (`FARM_NGSPICE=1 tools/phase_lock.sh FOLDER`, as `make phase-lock`, commit 8723a20,
2026-12-24 from 05:25, two runs at a time on three cores, 26.6 minutes, 51.6 CPU minutes) read the
corners and temperature ends of the threshold table above within 0.01 ps (tt, -20 C 27.25 / 28.42 ps,
tt, 105 C 27.20 / 29.05 ps, ff, 105 C 24.20 / 25.36 ps), except the early side at ss, -20 C, 30.99
against 31.61 ps, which the tree before the reset also read on the same day. Over the seeds:

| Corner | Side | Seeds | Mean | Sigma | Least | Largest | Met |
|---|---|---|---|---|---|---|---|
| tt | early | 20 | 26.73 ps | 2.40 ps | 22.88 ps | 31.69 ps | yes |
| tt | late | 20 | 27.74 ps | 2.67 ps | 22.17 ps | 32.85 ps | yes |
| ss | early | 20 | 30.06 ps | 2.44 ps | 25.52 ps | 34.14 ps | yes |
| ss | late | 20 | 31.55 ps | 3.01 ps | 25.21 ps | 37.80 ps | yes |

Seed 16 at tt found no operating point at either step limit, nor with noopiter, and solved on KLU and
with rshunt at 1e9 or 1e11. `tools/phase_lock.sh` now repeats such a run on KLU, and the seed read
29.13 / 31.57 ps, as the tree before the reset read it (same day). The tt rows include it.

The loop bench ran with `FARM_NGSPICE=1 signoff sim signoff/ashvel.toml loop --corner tt` on commit
3b9b832, 2026-12-24 from 04:20, on three cores of a machine loaded to 45 by other work (5409 CPU s,
47 minutes), and at ff on commit b35a006 from 05:51 (6176 CPU s, 79 minutes). Every row of both runs is
met. At ff the first injection check stopped with a time step too small and read -0.90 ps after its
repeat at 0.9 of the step limit, against -0.06 ps in run 11, so the spur run started 0.24 ps from the
fallback error and read 0.5 dB higher. The settled fallback error moved by 0.007 ps, and the step and
probe figures equal run 11's within 0.003 and the agreement within 0.01%. The model bench's flag figures at the four crossings are in `runs/crossings.md`: 31.13 /
31.98 ps at ss_cold, 23.21 / 24.93 ps at ff_hot_low_vdd, 19.89 / 21.48 ps at ss_low_passives and 37.18
/ 38.70 ps at ff_high_passives. The threshold follows Vgs/R of cp_bias and so res_scale, and the early
side at ss_low_passives lies 0.11 ps under the 20 ps that the architecture gives at every corner.

## Not run

- The flag at wire_scale 2, and `tools/phase_lock.sh` at the crossings (the model bench's search gives
  the figures above).
- The loop, pump, power-up, crossings, swap and injector benches with the flagbias leg of cp_bias and
  the third design's sizes. The leg adds a 16-fin l160 pmos to the core mirror's gate.
- The step-limit and offset-order checks on the third design.
