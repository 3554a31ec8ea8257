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

## Injection test on transistors

`tools/injection_test.sh tt` (`make injection-test`) runs the whole core (ashvel_core, every block as
transistors) at N = 24 near 6 GHz. It searches the band and vctrl as the loop bench does (band 11,
vctrl 0.32301 V, 5.99997 GHz free running), starts the pump and bias from their operating point and
the reference edge on the divider edge, and runs 9 reference cycles with the pump enabled. Midway
between two reference edges pump_en falls and pump_kick rises, 36 cycles later pump_kick is released,
and 4 more cycles follow with the pump still held. inj_seen is read at every rising edge of ref_in, and
the error is the divider edge less the reference edge at the detector inputs. The two runs differ only
in inj_en. Both ran at tt on 2026-12-22 with FARM_NGSPICE=1, side by side on a loaded machine, and the
figures were read once more from the same waveforms with `FIGURES_ONLY=1` after the cycle's mean vctrl
replaced the sample at the edge.

| Figure | Working injector (inj_en high) | Disabled injector (inj_en low) |
|---|---|---|
| inj_seen at the kick | 0 | 0 |
| First kick cycle at which inj_seen changes | none in 36 cycles | 12 |
| Error before the kick | -6.94 ps | -2.39 ps |
| Error at the last kick cycle | 1.68 ps | 106.79 ps |
| Mean drift, cycle 0 to the change (or 36) | 0.25 ps a cycle | 2.72 ps a cycle |
| Steady drift, cycles 8 to 35 | 0.03 ps a cycle | 3.33 ps a cycle |
| Offset from the steady drift | 0.001% | 0.083% |
| Mean vctrl, last kick cycle less last lead cycle | -0.79 mV | -0.90 mV |
| Drift in the 4 cycles after the release | -0.94 ps a cycle | 1.55 ps a cycle |
| CPU, wall time | 756 s, 1059 s | 774 s, 1061 s |

- With the injector working, the kick moves the ring 8.6 ps later and injection holds it there. The
  error settles within about 15 cycles and stays within 0.01 ps from cycle 18 to 35, so inj_seen stays
  constant for the whole test.
- With the injector disabled, the ring walks late at 3.33 ps a cycle and inj_seen changes at cycle 12,
  when the error had reached 30.1 ps.
- The offset on transistors (0.083%) is below the kick deck's 0.107% at tt, because the deck's figure
  takes the chord from the mid to the high preset, while the lock point sits at 0.323 V, where the band's
  slope is lower (5.5 to 6.2 GHz/V between the search points at 0.308, 0.323 and 0.328 V). It is inside
  0.07 to 0.15%.
- After the release the error turns back (working) or slows (disabled) as vctrl returns through R1,
  so the back kick acts in the same way as the kick. Four cycles do not show it settled.
- The drift before the kick in the working run is the tracking loop with injection still pulling in
  from the start, and the slow mode of the injection-locked loop is not settled in 9 cycles. The test
  starts 16 cycles after injection in the architecture, and the runs were not repeated with a longer
  lead.

Not run: the injection test at ss, ff or the crossings, over mismatch seeds, or with the logic's
sequencer (not built).

## Other decks with the pump

The port list of charge_pump is unchanged, so no deck's instance line changed. The core decks now
start the kick capacitor's plate at vdd (`benches/lib/core_deck.sh`), because with uic a plate rising
from zero would put the kick's charge into vc1 at power-up. At tt on 2026-12-22 (FARM_NGSPICE=1),
`benches/pump_check.sp` gave a reset pulse of 32.7 ps and vcp steps of +0.189 and -0.187 mV, and
`benches/preset_check.sp` gave presets of 0.2484, 0.3238 and 0.3993 V. The pump, loop and buffer
benches, `benches/powerup.sp` and the balance sweep were not run with the new kick.
