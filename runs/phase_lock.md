# Phase-lock flag of the detector

The flag tells the sequencer that the reference and divider edges at the detector fall within about
30 ps of each other. It sits in its own section at the end of `spice/pfd.sp` and leaves the sizes of the
detector's devices as they were.

- A nand of rb and db rises with the leading edge. Four slvt l40 inverters delay it (`lead_late`).
- Flop A, a static master-slave flop, samples `lead_late` on `lag_ck`, which is taken from dl1 of the
  reset chain and so rises with the lagging edge. If `lead_late` is still low the edges were close, and
  `near` is high.
- Flop B takes `near` on the precharge of ra, which follows the falling reference edge, and drives
  `phase_lock`. The flag is therefore stable from one falling reference edge to the next.
- The taps are one fin each: the nand on rb and db, one inverter on dl1, and one inverter on ra with an
  equal inverter on da so that both sides see the same load.
- In a cycle without a detector reset (a missing divider edge) flop B gets no clock, and the flag keeps
  the previous cycle's value. While pump_en is low, rst holds ra low and rb and db high, so neither
  flop is clocked (not simulated).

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
it, so it is resolved to 0.3 ps (brackets of 5 ps) or 0.6 ps (brackets of 10 ps). A reading counts only if it is within 10% of a rail and equal at
both reads, and the flag must change once on each side. Mismatch seeds put a threshold offset of
25 mV/sqrt(nfin*L/20 nm) on every pfd device (`ashvel_measure mismatch`, seeds 1 to 20, the same
draw at tt and ss). Steps are limited to 20 ps (`max_step`), with PWL guard corners around every
reference edge, which makes a run about seven times faster than at 1 ps.

## Threshold

Runs of 2026-12-22, `tools/phase_lock.sh build/phase_lock` with FARM_NGSPICE=1. Early is the divider
edge first, late the divider edge last. Budget 20 to 40 ps on both sides.

| Condition | Early side | Late side | Run date | FARM_NGSPICE | Met |
|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 29.12 ps | 28.43 ps | 2026-12-22 | 1 | yes |
| tt, -20 C | 27.26 ps | 25.31 ps | 2026-12-22 | 1 | yes |
| tt, 105 C | 32.30 ps | 30.30 ps | 2026-12-22 | 1 | yes |
| ss, 0.665 V, 105 C | 45.84 ps | 40.61 ps | 2026-12-22 | 1 | no |
| ss, -20 C | 38.47 ps | 35.31 ps | 2026-12-22 | 1 | yes |
| ff, 0.735 V, -20 C | 20.33 ps | 19.35 ps | 2026-12-22 | 1 | no |
| ff, 105 C | 23.57 ps | 20.36 ps | 2026-12-22 | 1 | yes |
The threshold spreads 2.4 times from ff, -20 C to ss, 105 C, against the 2.0 that the budget allows,
so no centring of the delay meets both ends. The delay chain, the nand and the flop's setup all scale
with the device speed and with cap_scale, which multiply. See `doc/failures.rst` for the attempts.

Over 20 mismatch seeds (same runs):

| Corner | Side | Seeds | Mean | Sigma | Least | Largest | Met |
|---|---|---|---|---|---|---|---|
| tt | early | 19 | 29.08 ps | 1.30 ps | 26.62 ps | 31.69 ps | yes |
| tt | late | 19 | 27.56 ps | 2.08 ps | 25.24 ps | 30.32 ps | yes |
| ss | early | 20 | 44.65 ps | 1.91 ps | 40.67 ps | 48.23 ps | no |
| ss | late | 20 | 41.21 ps | 2.58 ps | 35.17 ps | 46.88 ps | no |

Seed 13 at tt stopped with a time step too small at 0.18 ns, before the first reference edge, and was
not run again. Every other seed at ss lies above 40 ps on at least one side.

The late side depends on the step limit. The tt fine run repeated at a 1 ps limit read the early
side as before (locked at 28.76 ps, unlocked at 29.38 ps) but the late side unlocked from 25.62 ps, so
its threshold lies between 24.95 and 25.62 ps, against 28.43 ps at 20 ps. The same deck at 20 ps with
`rshunt=1e12` also read 25.27 ps. The late-side figures above can therefore be up to about 3 ps high,
and they cluster on a few values (25.27, 28.43, 29.05 and 40.6 ps) for the same reason. The ss fine
run at a 1 ps limit stopped and gave no figure. The step limit of the deck was not changed.

## Detector and pump with the flag

`PUMP_VCP=0.325 tools/pump_balance.sh FOLDER tt ss ff`, 2026-12-22, FARM_NGSPICE=1. Both columns were
run with `rshunt=1e10` in `benches/pump_balance.sp`. The first row is the committed detector before the
flag, the second with it.

| Detector | Balance tt | Balance ss | Balance ff | Reset pulse tt | Reset pulse ss | Reset pulse ff |
|---|---|---|---|---|---|---|
| Before the flag | -0.30 ps | -0.66 ps | -0.39 ps | 32.9 ps | 43.7 ps | 26.5 ps |
| With the flag | -0.23 ps | -0.49 ps | 0.18 ps | 33.9 ps | 44.9 ps | 27.4 ps |
| Change | +0.07 ps | +0.17 ps | +0.57 ps | +1.0 ps | +1.2 ps | +0.9 ps |

The balance point moves by more than 0.3 ps at ff, and the reset pulse at ss is 0.1 ps inside its
45 ps limit. Before the flag the same sweep at `rshunt=1e12` read -0.35, -0.72 and -0.42 ps.

The pump bench at tt (`FARM_NGSPICE=1 signoff sim signoff/ashvel.toml pump --corner tt`, 2026-12-22)
gave static_phase_error_ps 5.93 with the flag, against 5.86 ps in the fresh-clone CI of 2026-12-22
at 03:34 (`runs/ci.md`), which ran with the stock ngspice.

## Not run

- The pump bench at ss and ff, and the loop, power-up, crossings and swap benches with the new port.
- The crossings of the ranges and wire_scale 2 for the flag.
- A deck with pump_en low. The flag's inputs are then all held (rst high, rb and db high, ra low), so
  no clock reaches either flop, but this was not simulated.
