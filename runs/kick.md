# Injection-test kick

The kick is a 56 fF capacitor (times cap_scale) from vc1 to the output of a static three-inverter
chain driven by pump_kick. While pump_kick is low the capacitor's plate sits at vdd. Asserting
pump_kick pulls the plate to 0 and takes Ck times vdd out of vc1, so vctrl falls and the ring slows,
which moves it late, towards the side where the injector corrects most. Releasing pump_kick puts the
same charge back. The charge does not depend on where vc1 sits, nothing but the capacitor touches the
filter, and Ck scales with C1, so the step Ck vdd/(C1+C2+C3) follows only the supply.

The sequencer holds the pump off (pump_en low), asserts pump_kick for the 32-cycle test and releases
it after the test, before the pump is enabled again.

## Kick deck

`benches/kick_check.sp` holds the pump off, starts the filter at 0.20, 0.325 and 0.45 V from an
operating point, asserts pump_kick at 20 ns through two kit inverters and releases it at 140 ns. Each
level is read over its last 10 ns. The offset is the step at 0.325 V times the chord slope of the
6 GHz band between the mid and high presets, from the same condition's ring run. Runs of 2026-12-22
with FARM_NGSPICE=1, through `tools/crossings.sh` (runs/crossings.md, last section):

| Condition | Kick at 0.325 V | Back | Back over kick, 0.20 to 0.45 V | Overshoot | Offset |
|---|---|---|---|---|---|
| tt | -0.944 mV | 0.942 mV | 0.9965 to 0.9986 | 0.4 uV | -0.107% |
| ss | -0.897 mV | 0.895 mV | 0.9967 to 0.9984 | 0.1 uV | -0.095% |
| ff | -0.992 mV | 0.989 mV | 0.9962 to 0.9984 | 0.9 uV | -0.120% |
| ss_cold | -0.897 mV | 0.895 mV | 0.9963 to 0.9984 | 0.1 uV | -0.102% |
| ff_hot_low_vdd | -0.897 mV | 0.895 mV | 0.9962 to 0.9981 | 0.8 uV | -0.097% |
| ss_low_passives | -0.897 mV | 0.895 mV | 0.9965 to 0.9981 | 0.7 uV | -0.096% |
| ff_high_passives | -0.992 mV | 0.989 mV | 0.9967 to 0.9986 | 0.1 uV | -0.120% |

The budget is an offset of 0.07 to 0.15% towards a slower ring, a release within 10% of the kick
over the window, and no overshoot. Every condition meets it. The offset spreads with the supply and
with the chord slope of the band in use, not with the passives.

## Leakage

`benches/filter_leakage.sp` holds vcp, vc1 and vctrl at 0.35 V with the pump idle and the preset off,
and reads the kick node with pump_kick released and asserted. The kick node reads -0.00035 nA in
both states at every condition, which is the deck's 1 TOhm shunt, so the kick path adds no leakage.
What reaches the filter comes through vcp from the pump and the preset switches:

| Condition | Into vcp | Run |
|---|---|---|
| ss (105 C) | 3.38 nA | crossings kick block |
| ss_low_passives (105 C) | 3.39 nA | crossings kick block |
| ff_hot_low_vdd (105 C) | 2.88 nA | crossings kick block |
| ff at 105 C | 2.66 nA | `TEMP=105 tools/spice_run.sh ff benches/filter_leakage.sp` |

All are within the pump's 10 nA. The old kick's switches added 2.2 nA (ss) and 3.3 nA (ff, 105 C).

