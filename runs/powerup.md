# Power-up of cp_bias and the pump

Plain deck `benches/powerup.sp`, run by `tools/powerup.sh RUN_FOLDER` on 2026-12-20, schematic,
wire_scale 1, trim 8. The pump and detector are the versions with direct switch drive from the
detector. cp_bias is unchanged.

## Testbench

The deck holds two copies of cp_bias, pfd and charge_pump, each bias driving one pump as in the core.

- The supply ramps from 0 to vdd in 1 ns, and bias_en rises through 10 kOhm at 5 ns. pump_en and the
  trim inputs are held through 10 kOhm.
- One rising edge at 3 ns, through two kit-sized inverters from a 20 ps edge, goes to ref of one
  detector and to div of the other. One pump then holds up and the other dn.
- Each pump output and the kick node are held at vcp by a source. The source currents are the up and
  the down current.
- The final current is the mean over 350 to 400 ns. The settling time runs from bias_en until the
  mean over every later 0.25 ns window stays within 2% of the final value. The limit is 64 reference
  cycles (256 ns), the time the sequencer gives the bias.
- A second case ramps the supply in 100 ns with bias_en following it, at vcp 0.325 V, to look for a
  start-up that stalls at low supply.

The step is held at 5 ps, because a 10 ps step lost convergence on the detector edge at ff and
-20 C. The current through a held output alternates by several percent from step to step (the
trapezoidal rule on a node that cannot move), which the 0.25 ns means remove.

## Results with the pump as it stands

Settling time in ns, with reference cycles in parentheses. Icp R1 is the final up current times
5 kOhm times res_scale.

| Corner | Temp | vcp | Up settles | Down settles | Up | Down | Up minus down | Icp R1 |
|---|---|---|---|---|---|---|---|---|
| tt | -20 C | 0.20 V | 17.2 (4.3) | 128.0 (32.0) | 22.53 uA | 22.51 uA | 0.07% | 112.6 mV |
| tt | 105 C | 0.20 V | 16.2 (4.0) | 111.8 (27.9) | 22.93 uA | 22.78 uA | 0.67% | 114.7 mV |
| ss | -20 C | 0.20 V | 29.8 (7.5) | 195.2 (48.8) | 18.49 uA | 18.48 uA | 0.08% | 111.0 mV |
| ss | 105 C | 0.20 V | 25.5 (6.4) | 168.5 (42.1) | 18.97 uA | 18.82 uA | 0.81% | 113.8 mV |
| ff | -20 C | 0.20 V | 10.0 (2.5) | 79.0 (19.8) | 28.67 uA | 28.65 uA | 0.07% | 114.7 mV |
| ff | 105 C | 0.20 V | 10.0 (2.5) | 69.2 (17.3) | 29.08 uA | 28.90 uA | 0.60% | 116.3 mV |
| tt | -20 C | 0.325 V | 17.2 (4.3) | 136.0 (34.0) | 22.30 uA | 22.30 uA | 0.03% | 111.5 mV |
| tt | 105 C | 0.325 V | 16.2 (4.0) | 116.5 (29.1) | 22.48 uA | 22.44 uA | 0.19% | 112.4 mV |
| ss | -20 C | 0.325 V | 29.8 (7.5) | 215.5 (53.9) | 18.29 uA | 18.29 uA | 0.03% | 109.8 mV |
| ss | 105 C | 0.325 V | 25.5 (6.4) | 179.5 (44.9) | 18.54 uA | 18.50 uA | 0.21% | 111.2 mV |
| ff | -20 C | 0.325 V | 10.0 (2.5) | 82.5 (20.6) | 28.40 uA | 28.39 uA | 0.03% | 113.6 mV |
| ff | 105 C | 0.325 V | 10.0 (2.5) | 71.5 (17.9) | 28.56 uA | 28.52 uA | 0.17% | 114.3 mV |
| tt | -20 C | 0.45 V | 17.2 (4.3) | 227.5 (56.9) | 21.54 uA | 21.53 uA | 0.03% | 107.7 mV |
| tt | 105 C | 0.45 V | 16.2 (4.0) | 143.8 (36.0) | 21.39 uA | 21.36 uA | 0.17% | 107.0 mV |
| ss | -20 C | 0.45 V | 29.5 (7.4) | not settled by 400 ns | 17.52 uA | 0.31 uA at 400 ns | | 105.1 mV |
| ss | 105 C | 0.45 V | 25.2 (6.3) | 261.2 (65.3) | 17.32 uA | 17.28 uA | 0.23% | 103.9 mV |
| ff | -20 C | 0.45 V | 10.0 (2.5) | 106.5 (26.6) | 27.54 uA | 27.53 uA | 0.03% | 110.2 mV |
| ff | 105 C | 0.45 V | 10.0 (2.5) | 81.0 (20.2) | 27.45 uA | 27.41 uA | 0.13% | 109.8 mV |

The run fails. The requirement is missed at vcp 0.45 V at ss at both temperature ends, and met at
0.20 and 0.325 V at every corner and temperature.

- The up current follows cp_bias within 30 ns everywhere. The bias itself is not the slow part.
- The down current waits for the pump's replica loop. At power-up nb_adj starts at 0 V and rep sits
  near vdd, so the matching amplifier charges Cma with its whole tail current and nothing else. The
  tail is one unit from pbias, and with the input pair's gate at vcp it runs out of headroom as vcp
  rises. At ss, -20 C and 0.45 V nb_adj climbs at 0.55 mV/ns (about 0.66 uA into 1.2 pF) and is at
  0.21 V of about 0.31 V after 400 ns. By extrapolation it settles near 600 ns (150 cycles).
- The bias starts from zero at every condition. Every run begins with all nodes at 0 V, both
  currents reach their final values, and the start-up node ends at 9 to 17 mV, so the injection
  device is off. With the 100 ns ramp the final currents equal those of the fast ramp within 0.01%
  at all six conditions, and the down current settles 25.8 to 183 ns after the ramp ends.
- Icp R1 holds within +-10% of 110 mV: 109.8 to 114.3 mV at 0.325 V and 103.9 to 116.3 mV over the
  vcp window.

## Attempts on the replica loop

charge_pump is not changed here. Each attempt was run on a copy of it outside the project, with this
deck, at ss, -20 C and 0.45 V, the slowest condition.

| Attempt | Change to the copy | Down settles |
|---|---|---|
| 1 | input pair Nma_1, Nma_2 at 8 fins | not settled by 400 ns |
| 2 | input pair at 16 fins | 294.5 ns |
| 3 | nmos follower Nma_sb from vdd onto nb_adj, gate on rep (rvt, l40, one fin) | 105.5 ns |

Attempts 1 to 3 used the pump as it was before the direct switch drive. A smaller Cma or a larger
tail were not tried, because both raise the crossover of the replica loop, and a 10 mV step of the
held output already overshoots by about 16 to 19% at rep (ff, -20 C, 0.325 V).

The follower conducts only while rep stands well above nb_adj, which happens while the replica's
down unit is short. In balance its gate-source voltage is at most 0.19 V (rep at 0.45 V, nb_adj at
0.26 V at ff, 105 C), so it adds no current and no gain that matters. With the present pump it
changes the overshoot of that step from 16.2% to 16.9%.

The whole matrix was run again with the follower in a copy of the present pump:

| Corner | Temp | 0.20 V | 0.325 V | 0.45 V | Slow ramp, after the ramp |
|---|---|---|---|---|---|
| tt | -20 C | 37.8 (9.4) | 37.5 (9.4) | 44.5 (11.1) | 15.8 |
| tt | 105 C | 31.2 (7.8) | 30.2 (7.5) | 31.8 (8.0) | 7.5 |
| ss | -20 C | 74.8 (18.7) | 77.0 (19.2) | 122.0 (30.5) | 53.0 |
| ss | 105 C | 58.5 (14.6) | 58.2 (14.6) | 68.8 (17.2) | 33.5 |
| ff | -20 C | 19.0 (4.8) | 18.8 (4.7) | 19.5 (4.9) | 2.2 |
| ff | 105 C | 16.8 (4.2) | 15.8 (4.0) | 15.8 (4.0) | 2.2 |

These are down settling times in ns, with cycles in parentheses. The up current, Icp R1 and the
final currents are unchanged, except that up minus down at 0.45 V falls to 0.10% (tt, 105 C),
0.06% (ss, -20 C), 0.17% (ss, 105 C) and 0.06% (ff, 105 C). The worst is 122.0 ns (30.5 cycles),
and the script passes.

## The kept pump

Run of 2026-12-21, `POWERUP_JOBS=3 POWERUP_SLOW=0 tools/powerup.sh build/powerup 0.45`, on the pump with
the slew aid in the project, an 8-unit replica, 4-fin l160 sources and the 8-unit dump follower, and
cp_bias with its mirrors at l160. Only vcp 0.45 V was run, where the down current settled last at every
condition above; the other levels and the slow ramp were left out for CPU (about 10 CPU minutes a
case on a loaded machine). The slow ramp at 0.665 V is in the crossings record.

| Corner | Temp | Up settles | Down settles | Up | Down | Up minus down | Icp R1 |
|---|---|---|---|---|---|---|---|
| tt | -20 C | 19.8 (5.0) | 54.8 (13.7) | 21.22 uA | 21.21 uA | 0.03% | 106.1 mV |
| tt | 105 C | 19.5 (4.9) | 38.8 (9.7) | 20.67 uA | 20.65 uA | 0.07% | 103.3 mV |
| ss | -20 C | 31.8 (8.0) | 153.0 (38.3) | 17.35 uA | 17.34 uA | 0.05% | 104.1 mV |
| ss | 105 C | 29.8 (7.5) | 86.5 (21.6) | 16.78 uA | 16.75 uA | 0.13% | 100.7 mV |
| ff | -20 C | 11.8 (3.0) | 23.0 (5.8) | 26.97 uA | 26.96 uA | 0.02% | 107.9 mV |
| ff | 105 C | 12.0 (3.0) | 18.5 (4.6) | 26.40 uA | 26.39 uA | 0.04% | 105.6 mV |

Settling times in ns from bias_en, reference cycles in parentheses. The script passes: the worst is
153.0 ns (38.3 cycles) at ss, -20 C, within the sequencer's 64 cycles. The replica is eight times
larger than in the matrix above, so its gate node takes longer to slew at ss and cold (153.0 against
122.0 ns).

## Sources at four times the area

Run of 2026-12-21, `POWERUP_JOBS=3 POWERUP_SLOW=0 tools/powerup.sh build/sp3/powerup_c3 0.45`, after the
pump's sources, replica, amplifier tail and loads and the pbias diode of cp_bias moved from 4 fins at
l160 a unit to 8 fins at l320 (the third matching attempt in the pump bench record). Run beside the pump
and loop benches at ss, so the machine was loaded.

| Corner | Temp | Up settles | Down settles | Up | Down | Up minus down | Icp R1 |
|---|---|---|---|---|---|---|---|
| tt | -20 C | 23.8 (5.9) | 54.8 (13.7) | 21.27 uA | 21.26 uA | 0.02% | 106.3 mV |
| tt | 105 C | 23.2 (5.8) | 38.8 (9.7) | 20.78 uA | 20.77 uA | 0.06% | 103.9 mV |
| ss | -20 C | 37.0 (9.2) | 152.5 (38.1) | 17.45 uA | 17.44 uA | 0.04% | 104.7 mV |
| ss | 105 C | 34.8 (8.7) | 85.5 (21.4) | 16.92 uA | 16.90 uA | 0.12% | 101.5 mV |
| ff | -20 C | 25.2 (6.3) | 25.2 (6.3) | 26.99 uA | 26.98 uA | 0.02% | 107.9 mV |
| ff | 105 C | 15.2 (3.8) | 19.2 (4.8) | 26.48 uA | 26.47 uA | 0.03% | 105.9 mV |

The script passes: the worst is 152.5 ns (38.1 cycles) at ss, -20 C. The up current settles 3 to 13 ns
later than before, because pbias carries four times the gate area, and the currents moved by less than
1%.

## Second attempt at the static phase error

Run of 2026-12-23 from 02:05, `FARM_NGSPICE=1 POWERUP_JOBS=3 POWERUP_SLOW=0 POWERUP_CASES="ss:-20 ss:105
tt:-20 ff:-20" tools/powerup.sh build/powerup 0.45`, on the pump of run 6 in the pump bench record:
sources, replica and amplifier at 16 fins and l640 a unit, the pbias diode at four units, the default
leg's gate switches at 4 lvt fins and the dump follower at sixteen units of tail. The conditions are
those of the run above, for time.

| Corner | Temp | Up settles | Down settles | Up | Down | Up minus down | Icp R1 |
|---|---|---|---|---|---|---|---|
| tt | -20 C | 10.5 (2.6) | 52.0 (13.0) | 21.29 uA | 21.29 uA | 0.02% | 106.5 mV |
| ss | -20 C | 12.8 (3.2) | 148.5 (37.1) | 17.51 uA | 17.50 uA | 0.03% | 105.0 mV |
| ss | 105 C | 15.0 (3.8) | 82.8 (20.7) | 17.03 uA | 17.01 uA | 0.11% | 102.2 mV |
| ff | -20 C | 23.5 (5.9) | 24.0 (6.0) | 26.98 uA | 26.98 uA | 0.02% | 107.9 mV |

The script passes: the worst is 148.5 ns (37.1 cycles) at ss, -20 C, within 64 cycles. The up current
settles in at most 23.5 ns, against 91.5 ns above, because pbias now has four units of diode current.
tt and ff at 105 C were not run.
