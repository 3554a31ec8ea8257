# Detector and pump balance

The balance point is the divider-minus-reference offset at which the detector and pump put zero net
charge into the loop filter in one reference cycle, positive when the divider is late. A balance point
that moves with vctrl becomes static phase error, so it is swept over the vctrl window at every corner.

All runs were made on 2026-12-20 with `tools/pump_balance.sh FOLDER`, schematic, wire_scale 1, trim 8.
Corners: tt 0.70 V 25 C, ss 0.665 V 105 C, ff 0.735 V -20 C.

## Bench

`benches/pump_balance.sp` holds pfd, charge_pump and cp_bias as transistors, pump_en high, static
controls through 10 kOhm and 1 fF of wire on every net between blocks. Reference and divider are
250 MHz clocks, each from a 20 ps source edge through two kit-sized inverters. The pump output and the
kick node sit on a source at vcp, so the replica amplifier and the dump follower settle to it, and the
net charge of a cycle is the integral of the output source current over that cycle.

- The transient starts from the operating point with the inputs low and the pump enabled, which is the
  idle state of the loop, so the bias, the replica loop and the dump node are settled at vcp. The down
  gate node nb_adj moves by at most 0.003 mV over a run.
- After one settling cycle the divider offset steps through -4, 0, +4, +8 and +12 ps, two cycles each.
  The second cycle of each pair is measured, because the dump node carries a little of one cycle's
  charge into the next (at most 0.18 ps between the two cycles of a pair).
- The balance point is interpolated between the two offsets that bracket zero charge. The slope between
  them is the charge per ps, which stays near Icp, so there is no dead zone.
- The script also sweeps the DC up and down currents with the switches held on (0.20 to 0.45 V, 10 mV
  steps) and the output current of a disabled pump at 105 C, and fails on any ngspice error, a run that
  stops early or a balance point outside the offsets swept.
- A 1 ps step limit was checked against 0.5 ps and 0.25 ps at tt, 0.322 V on the first version of the
  deck. The cycle charges agreed within 0.0007 fC (0.03 ps).

## Before: the first-cut switch drive

The up switches were driven from up through one nand with pump_en, the down switches from dn through
the detector's complement inverter and a stacked-pmos nor, and the dump switches the other way round.
Run on copies of the committed detector and pump (`PUMP_CELLS`).

| vcp | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V |
|---|---|---|---|---|---|---|
| tt | 1.19 ps | 3.35 ps | 5.19 ps | 6.58 ps | 7.26 ps | 7.63 ps |
| ss | 1.47 ps | 5.21 ps | 7.66 ps | 9.31 ps | 10.23 ps | 11.02 ps |
| ff | -1.13 ps | 0.64 ps | 1.98 ps | 3.29 ps | 3.92 ps | 4.03 ps |

This reproduces the figures of the design review, section Review of the first transistor loop (1.1,
5.4 and 6.8 ps at 0.20, 0.322 and 0.45 V at tt with ideal edges). With real edges tt reads 1.2, about
5.8 and 7.6 ps, and ss reaches 11 ps.

## Cause

Each switch pair hands its source's current between the output and the dump node. In the first cut
the dump switch of the down source turned off one inverter before its output switch turned on, and
the output switch of the up source turned off one inverter before its dump switch turned on. In both
gaps the source charged its own drain node. The down node fell by up to 0.34 V and then drew that
charge from the output, while the up node rose by up to 0.36 V and gave its charge to the dump node.
How far each node swings depends on vcp, because a pmos switch hands over near xu - |Vtp| and an nmos
switch near xd + Vtn, and both follow vcp. Through Cgd the swing also kicked the unbypassed leg gates
(gp3 by up to +50 mV at 0.20 V and gn3 by up to -41 mV at 0.45 V in four-cycle waveform copies of the
deck at tt and ss), which moved the leg currents for tens of ps. The down side gained most at high
vcp, hence the rising balance point.

Gate feedthrough and channel charge of the output switches return within the cycle, so they change
the ripple, not the net charge. Dummy switches would not move the balance point and were not added.

## Change

- pfd: up and dn each feed a split stage, a one-fin pass gate on one path and a two-fin inverter on
  the other, and four equal 4-fin output inverters then drive upb, up, dnb and dn. Every switch gate is
  at the same depth behind the same inverter, and the two gates of a pair change together. The pump's
  nand and nor gates are gone. pump_en low still holds both detector sides in reset, so up and dn stay
  low and every source runs into the dump node, and pump_en is a load-free port of charge_pump.
- charge_pump: each leg gate has 8 fF a unit (2.75 uA) to its own rail, which holds the kick under 1 mV.
- pfd reset path: the nor pull-downs are 3 fins (were 2) and the pump_en stack in the last stage is
  8 fins (was 4). The committed detector gave 46.2 ps at ss in the pump path check, over the 45 ps
  budget, against 44.5 ps recorded earlier.

| Attempt, development decks in the run folder, tt unless named | Balance at 0.20 / 0.45 V |
|---|---|
| Bypass alone with the first-cut drive | -3.2 / -0.1 ps |
| Drive 1: inverter and pass gate (4 fins) straight onto the switch nets | -1.7 / -2.0 ps |
| Drive 1 with a 2-fin pass gate | -0.7 / -1.7 ps |
| Drive 2: split stage of one-fin pass gate and inverter, equal output inverters | +1.8 / +2.5 ps |
| Drive 3: split inverter of two fins | tt +1.1 / +0.8, ss +0.1 / +1.1, ff +1.3 / +0.5 ps |
| Drive 3 with the leg gate bypass | see the table below |

The first drive left 20 ps tails on the pass-gate nets, which carry 15 switch fins and 1 fF of wire.
Drive 2 let the pass path lead by 3.3 ps. The figures of the table are estimates from four- or
seven-cycle copies of the deck (charge at zero offset over the slope), which are not kept in the
project.

## After

| vcp | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V |
|---|---|---|---|---|---|---|
| tt | 0.21 ps | 0.01 ps | -0.21 ps | -0.33 ps | -0.20 ps | 0.24 ps |
| ss | -0.57 ps | -0.41 ps | -0.47 ps | -0.40 ps | -0.11 ps | 0.47 ps |
| ff | 0.62 ps | 0.04 ps | -0.33 ps | -0.40 ps | -0.24 ps | 0.02 ps |

The balance point stays within 0.62 ps over the window at every corner, against 2 ps. The slope
between the bracketing offsets is 21.8 to 23.5 uA at tt, 17.9 to 20.3 uA at ss and 27.9 to 34.8 uA at ff.

## Other budgets

| Figure | Before | After | Budget | Run |
|---|---|---|---|---|
| Reset pulse, tt / ss / ff | 34.7 / 46.2 / 27.9 ps | 32.7 / 43.5 / 26.2 ps | 25 to 45 ps | pump path check (`benches/pump_check.sp`) |
| vcp move, div 20 ps late, tt / ss / ff | +0.179 / +0.143 / +0.229 mV | +0.197 / +0.168 / +0.234 mV | rises | pump path check |
| vcp move, div 20 ps early, tt / ss / ff | -0.213 / -0.193 / -0.235 mV | -0.190 / -0.162 / -0.228 mV | falls | pump path check |
| Icp at trim 8, 0.325 V, tt / ss / ff | 22.29 / 18.52 / 28.39 uA | 22.29 / 18.52 / 28.39 uA | 2.75 uA x trim | DC sweep of the script |
| Worst up/down mismatch, 0.20 to 0.45 V, tt / ss / ff | 0.15 / 0.81 / 0.07% | 0.15 / 0.81 / 0.07% | 2% | DC sweep of the script |
| Output leakage, pump disabled, 105 C, tt / ss / ff | 0.010 / 0.027 / 0.023 nA | 0.010 / 0.027 / 0.022 nA | 10 nA | DC sweep of the script at 105 C |
| Kick vctrl step, tt / ss / ff | 1.250 / 1.125 / 1.399 mV | 1.248 / 1.185 / 1.397 mV | one fixed charge | kick check (`benches/kick_check.sp`) |

The DC currents do not change, because the sources, switches and replica are untouched. The worst
mismatch sits at 0.20 V at every corner. The 0.81% at ss is lower than the 1.49% in the block record,
which came from scripts outside the project. The reset pulse in this bench is 32.9, 43.7 and 26.5 ps.

The kick path is unchanged. The kick check powers up from zero and takes the step between windows
before and after the pulse, so it includes the pump's drift after power-up. With the kick source held
low the same deck reads 0.067 mV at ss with the first-cut pump and 0.127 mV now, so the kick itself
gives 1.058 mV in both.

## After the matching changes

Run of 2026-12-21, `tools/pump_balance.sh build/pump_balance tt ss ff`, on the pump with the 8-unit
replica, 4-fin l160 sources, the 8-unit dump follower and the amplifier's slew aid, and cp_bias with
its mirrors at l160 (`runs/pump_bench.md`, matching attempts).

| vcp | 0.20 V | 0.25 V | 0.30 V | 0.35 V | 0.40 V | 0.45 V |
|---|---|---|---|---|---|---|
| tt | 0.07 ps | -0.04 ps | -0.24 ps | -0.35 ps | -0.19 ps | 0.28 ps |
| ss | -1.16 ps | -0.71 ps | -0.66 ps | -0.48 ps | -0.04 ps | 0.72 ps |
| ff | 0.46 ps | -0.05 ps | -0.39 ps | -0.44 ps | -0.24 ps | 0.07 ps |

| Corner | Icp at 0.325 V | Worst up/down mismatch (at) | Leakage, disabled, 105 C | Reset pulse |
|---|---|---|---|---|
| tt | 21.75 uA | 0.24% (0.20 V) | 0.009 nA | 32.9 ps |
| ss | 17.98 uA | 1.20% (0.20 V) | 0.022 nA | 43.7 ps |
| ff | 27.66 uA | 0.09% (0.20 V) | 0.023 nA | 26.5 ps |

The balance point stays within 1.16 ps at every corner over the window, against 2 ps. The slope
between the bracketing offsets is 21.7 to 23.0 uA at tt, 17.4 to 19.7 uA at ss and 27.2 to 33.5 uA at
ff, so the up current at 0.45 V and ss is 11% under its value at 0.20 V (17.4 against 19.7 uA).

## Not run

- Trim codes other than 8 (static phase error over mismatch belongs to the pump bench).
- wire_scale 2. The crossings are in `runs/crossings.md`, the power-up check in `runs/powerup.md`, and
  the whole loop in `runs/loop_corners.md`.
