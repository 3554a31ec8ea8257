# Phase-lock flag of the detector

The flag tells the sequencer that the reference and divider edges at the detector fall within about
30 ps of each other. It sits in its own section at the end of `spice/pfd.sp` and leaves the sizes of the
detector's devices as they were. Most of its threshold is the time a copy of a cp_bias current takes to
pull a node down from vdd, so it follows Vgs/R rather than the speed of the logic.

- up and dn each drive a one-fin inverter. A nand of the two taps (`lead`) rises with the leading edge
  and a nor (`lag`) with the lagging one. Both stacks are split into halves of opposite order, so that
  neither side of the detector has the faster input.
- `lead` switches an 8-fin lvt l160 source onto the `ramp` node, which a pmos restores between cycles.
  The source mirrors the `flagbias` diode of cp_bias (1 fin, l160, 2.75 uA) eight times over. Its own
  drain is most of the ramp's load. Three inverters square the ramp's edge (`lead_late`).
- Flop A, a static master-slave flop, samples `lead_late` on `lag_ck`, six inverters after `lag`. The
  two stages beyond the ramp's own depth take the master's setup, which scales with the logic, back out
  of the threshold. If `lead_late` is still low the edges were close, and `near` is high.
- The master's hold is an inverter and a pass gate. The slave is fed through two inverters and is
  cleared while ra is armed and before the lagging edge, so every decision starts from the same state.
- Flop B takes `near` on the precharge of ra, which follows the falling reference edge, and drives
  `phase_lock`. Its clock comes from rak, the keeper sense of ra, with an equal tap on dak, so that ra
  and da carry no extra load. The flag is therefore stable from one falling reference edge to the next.
- In a cycle without a detector reset (a missing divider edge) flop B gets no clock, and the flag keeps
  the previous cycle's value. While pump_en is low, rst holds ra low and rb and db high, so neither
  flop is clocked (not simulated).

| Port | Block | Meaning |
|---|---|---|
| flagbias | pfd, cp_bias | gate of the flag's threshold current, a 1-fin lvt l160 diode at 2.75 uA in cp_bias |

## Bench

`benches/phase_lock.sp` holds pfd, charge_pump and cp_bias as in the balance deck, with the pump output
on a source at 0.325 V, pump_en high, 1 fF of wire on every net between blocks and 1 fF for the logic's
input on `phase_lock`. Reference and divider are 250 MHz clocks from 20 ps source edges through two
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
guard corners around every reference edge.

Step limit, checked once at tt on the final design (2026-12-23, FARM_NGSPICE=1), with the offsets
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
inverter in the master's hold (`doc/failures.rst`).

## Threshold

Runs of 2026-12-23, `tools/phase_lock.sh build/phase_lock` with FARM_NGSPICE=1. Early is the divider
edge first, late the divider edge last. Budget 20 to 40 ps on both sides.

| Condition | Early side | Late side | Met |
|---|---|---|---|
| tt, 0.70 V, 25 C | 27.22 ps | 28.41 ps | yes |
| tt, -20 C | 27.25 ps | 28.43 ps | yes |
| tt, 105 C | 25.51 ps | 27.14 ps | yes |
| ss, 0.665 V, 105 C | 27.34 ps | 28.95 ps | yes |
| ss, -20 C | 28.51 ps | 30.20 ps | yes |
| ff, 0.735 V, -20 C | 26.61 ps | 27.19 ps | yes |
| ff, 105 C | 24.84 ps | 25.98 ps | yes |

Over the corners and temperature ends the threshold spreads from 24.84 to 30.20 ps, 1.22 times. The
first design, a chain of four slvt l40 inverters, spread 2.4 times, from 19.35 ps at ff, -20 C to
45.84 ps at ss, 105 C (flag deck of 2026-12-22).

Over 20 mismatch seeds (same runs):

| Corner | Side | Seeds | Mean | Sigma | Least | Largest | Met |
|---|---|---|---|---|---|---|---|
| tt | early | 20 | 26.28 ps | 3.44 ps | 19.35 ps | 32.92 ps | no |
| tt | late | 20 | 27.12 ps | 3.53 ps | 20.91 ps | 34.73 ps | yes |
| ss | early | 19 | 26.53 ps | 3.71 ps | 18.21 ps | 32.18 ps | no |
| ss | late | 19 | 27.55 ps | 3.85 ps | 20.88 ps | 36.50 ps | yes |

The window is missed over the seeds. Seed 14 reads 19.35 ps at tt and 18.21 ps at ss on the early
side, and seed 5 reads 19.37 ps at ss. Seed 13 at ss stopped with a time step too small at 0.11 ns,
before the first reference edge, and was not run again. The corners sit near the middle of the window,
but a sigma of 3.4 to 3.9 ps leaves no room for the 20 seeds. The first design read 40.67 to 48.23 ps
early at ss over the pfd's seeds alone.

Both the pfd and cp_bias draws move the threshold. Seed 14 at ss with only the cp_bias copy drawn, and
again with only the pfd copy drawn, read the early side unlocked at 25.2 ps in the coarse run, where
the nominal circuit reads locked (2026-12-23, FARM_NGSPICE=1). Its flagbias diode carries -15.0 mV, 1.7
sigma of a one-fin l160 device, and its taps, nor and ramp inverters carry 20 to 80 mV on one-fin
devices. A larger diode and copy, and two to four fins on the one-fin devices of the taps, the nand and
nor and the first ramp inverter would cut both shares. The first ramp inverter adds to the ramp load
and wider taps add load on up and dn, so the ramp current and the balance point would have to be
measured again. The seeds at ss span 18.21 to 36.50 ps, 18.3 ps against the window's 20 ps, so a
threshold about 3 ps higher would hold these seeds with 0.5 to 1.2 ps to spare, which is no margin for
another seed set. This was not tried.

## Detector and pump with the flag

`PUMP_VCP=0.325 tools/pump_balance.sh FOLDER tt ss ff`, FARM_NGSPICE=1, `rshunt=1e10` in
`benches/pump_balance.sp`. The first row is the detector without the flag: tt and ss were run again on
2026-12-23 with the flag's section cut from the pfd (same figures as on 2026-12-22), and ff is the run
of 2026-12-22, because the cut pfd found no operating point at ff. The second row is the final design.

| Detector | Balance tt | Balance ss | Balance ff | Reset pulse tt | Reset pulse ss | Reset pulse ff |
|---|---|---|---|---|---|---|
| Without the flag | -0.30 ps | -0.66 ps | -0.39 ps | 32.9 ps | 43.7 ps | 26.5 ps |
| Second design | -0.24 ps | -0.55 ps | -0.33 ps | 32.9 ps | 43.7 ps | 26.5 ps |
| Change | +0.06 ps | +0.11 ps | +0.06 ps | 0.0 ps | 0.0 ps | 0.0 ps |

The balance point moves by at most 0.11 ps, against 0.3 ps, and the reset pulse is unchanged at the
0.1 ps the deck prints. With one-fin inverters on ra and da in place of the keeper-sense taps the same
sweep read -0.21, -0.55 and -0.31 ps and a reset pulse of 33.3, 44.1 and 26.8 ps.

The first design's taps on rb, db, dl1, ra and da moved the balance point by +0.07, +0.17 and +0.57 ps
and lengthened the reset pulse by 0.9 to 1.2 ps (44.9 ps at ss).

The pump bench at ss after the last change (`make build`, then `FARM_NGSPICE=1 signoff sim
signoff/ashvel.toml pump --corner ss`, 2026-12-23, nothing else running) gave static_phase_error_ps
6.83 (mean -0.33 ps, sigma 2.17 ps, 762 CPU s) against 7.05 ps in the fresh-clone CI of 2026-12-22 at
22:27, which ran with the stock ngspice. The pump bench at tt and ff was not run.

## Not run

- The flag's crossings of the ranges and wire_scale 2.
- The loop, power-up, crossings, swap and injector benches with the new flagbias leg of cp_bias. The leg
  adds a 16-fin l160 pmos to the core mirror's gate.
- A deck with pump_en low. The flag's inputs are then all held (rst high, rb and db high, ra low), so
  no clock reaches either flop, but this was not simulated.
