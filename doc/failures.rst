Design failures
===============

Each failure met while building the first cut, with its cause and the fix now in the design. Runs are
plain decks or bench runs at the named corner, all made on 2026-12-20.

Ring
----

- **Bank spanned only 1.67 times.** The unit capacitor had its drain, not its gate, on the ring node
  (terminal order). With the gate on the ring node the bank spans about 5 times.
- **First core too fast.** A 512-fin core ran band 0 at 17 GHz for 2.8 mW. The core was doubled to
  1024 fins, so that its own load sets band 0 near 12 GHz.
- **Fine range too wide.** The larger core was more starved and gave 26 to 30%. The footer and
  bypass sizes were rebalanced to about 19%.
- **Range placed too high.** Band 30 sat at 4.15 GHz at tt, which would miss 4.0 GHz at ff and
  -20 C. The bank unit grew from 250 to 290 fins.
- **Start-up by .ic failed.** With the real loads on the ring the transient operating point did not
  solve. The ring bench kicks n1 with 20 fC instead.
- **Operating point did not converge at 105 C.** The open bank units and the latches of the loads
  have no DC path, and OSDI devices add no gmin. The ring bench adds a 1 GOhm shunt on every node
  (10 GOhm still failed at tt, 105 C, band 12 at 0.20 V).
- **Time step too small at ff.** A 4 ps step limit stopped on the slow bands. The ring bench holds
  1.5 ps.

Divider and retimer
-------------------

- **Charge sharing in the TSPC first stage.** With the clock pmos on the supply side, the data
  stack's inner node shared charge onto the dynamic node while fin was high, and cell 1 glitched at
  9 GHz (tt). The clock pmos now sits next to the dynamic node in every first stage.
- **No DC operating point with four cells.** The floating dynamic nodes gave NaN. Decks that hold the
  divider start with uic and power up from zero.

Detector, pump and bias
-----------------------

- **Up/down mismatch of 8 to 9% at ss.** The sources' output resistance at 0.665 V set it, and longer
  channels did not help. A replica loop now moves the down gates until a replica midpoint equals the
  output.
- **Replica amplifier lost its loop at 0.45 V.** An nmos input pair had no headroom. It is a pmos pair
  with an nmos mirror load.
- **Mismatch over 2% at trims 1 and 15.** One shared switch dropped a different voltage per unit than
  the replica. Each leg has its own switch, one fin per unit.
- **Reset pulse 68 ps at ss.** Small devices, wire load and the output load inside the loop. The
  reset loop reads the internal nodes, and the delay is eight slvt inverters of 4 fins.
- **Kick charge 39 fC at ss.** The sharing switches were too slow. They are wider, with the sharing
  gate at rvt and 40 nm against leakage.
- **Preset taps 45 mV off.** The enable switches were about 730 Ohm. They were widened and the tap
  resistors corrected.

Reference path, injector and output buffer
------------------------------------------

- **Injection pulse 29 to 64 ps over corners.** A plain inverter chain spread 2.2 times. The first
  stage is a starved slvt inverter biased near its zero temperature coefficient point (21 to 31 ps).
- **Reference edges 12 to 33 ps.** Fixed the same way in ref_buffer.
- **inj_seen sampled too early.** At 26 ps after the gate n1 still read high for a +5 ps error. Two
  40 nm stages bring the sample to about 46 ps.
- **Replica n1 recovered too early.** The first ref_delay copied stage 1 driven by the pulse, and its
  n2 peaked at 0.44 V. The replica node is now precharged and held by a keeper.
- **Replica path 200 to 350 ps.** A 1/8-scale ring copy was far too slow. It is a 1/128 copy.
- **Replica delay moved with its load.** The delay rose 8 ps (tt) and 16 ps (ss) once it drove the
  detector. The two replica node capacitors and the header were trimmed again.
- **Output duty 47.1% at ss, 7.9 GHz.** The output pmos was weak. It is 10 and 64 fins.

Whole loop
----------

- **No operating point for the whole core.** The latches of the divider, detector and injector and
  the open bank units leave no DC solution. The loop bench powers up from zero (uic) with the filter
  preset and a 10 GOhm shunt on every node.
- **Loop started 0.8% off frequency.** The loop bench's search measured the ring over its first
  2 ns after power-up, while the ring still slowed by about 0.8% as its floating bank nodes settled.
  The swap step with the transistor ring then started with 33 ps of drift per reference cycle and
  had not locked after 100 cycles. The search now measures ten periods after 3 ns.
- **Time step too small at 5 ps.** A 5 ps step limit stopped the whole-core decks at about 1.25 ns
  on the divider's edges (tt). The loop bench holds 3.3 ps.
- **Equal time stamps in the waveforms.** ngspice wrote times with nine digits, so steps shorter
  than 1 fs near 100 ns printed equal and the measurement refused the file. The benches set
  ``numdgt`` to 15 before writing.
- **Start-up excursion of the pump.** In the swap step with the transistor detector and pump
  (tt), the phase error went from +21 ps to -376 ps within 30 cycles while vctrl rose by 5 mV, and
  came back only after about 200 ns. The bench powers the core up from zero and enables the pump
  6.5 ns later, before the pump's replica loop (1 pF on its down-gate node) has settled, so the
  down current is short at first. The sequencer gives the bias 64 reference cycles, which the bench
  does not. The loop bench now starts the pump and cp_bias from their own operating point at the start
  vctrl. The tt legs then lock without the excursion (runs/loop_tt.md, run 2).
