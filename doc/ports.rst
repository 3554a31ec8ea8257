Block ports
===========

Every analog block is one subcircuit in ``spice/``, named as its file. Supplies come last on every
subcircuit (``vdd vss``). Bus bits are separate ports, bit 0 first.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - ring_vco
     - vctrl band0 band1 band2 band3 band4 n1 n2 n3 vdd vss
     - n1 is stage 1 (injected), n2 clocks the retimer, n3 feeds out_buffer. Band 0 is the fastest.
   * - injector
     - ref inj_en refbias ring inj_seen vdd vss
     - ``ring`` is n1. The pulse NMOS pulls n1 low. inj_seen samples n1 about 40 ps after the injection instant. The pulse width is set by a source on ``refbias``.
   * - ref_buffer
     - ref_in refbias ref_inj ref_pfd vdd vss
     - Two outputs, so that the injector and the detector path load each other only through the input stage. The starved sources mirror ``refbias``.
   * - ref_delay
     - in refbias vctrl band0 band1 band2 band3 band4 out vdd vss
     - Replica of the injection delay, ring stages 1 and 2 at 1/32 on the ring's own vctrl and band code, the retimer clock to output and the pfd-side buffer.
   * - pfd
     - ref div pump_en up upb dn dnb phase_lock flagbias vdd vss
     - Rising edges compared. up and dn are active high, upb and dnb their complements. pump_en low holds reset. phase_lock is high when the last rising edges of ref and div fell within about 30 ps of each other. It changes only after the falling edge of ref and is held low while pump_en is low. ``flagbias`` is the gate of the flag's threshold current, from cp_bias.
   * - charge_pump
     - up upb dn dnb pump_en pump_kick trim0 trim1 trim2 trim3 pbias nbias out kick vdd vss
     - ``out`` drives the filter's pump node, ``kick`` the node between R1 and C1. pump_kick is a level. Asserted while the pump is held off, it takes Ck times vdd (56 fF) out of ``kick``, so vctrl falls by about 0.94 mV and the ring slows by about 0.1%. Released it puts exactly that charge back. Nothing but the capacitor touches the filter, so the kick adds no leakage.
   * - cp_bias
     - bias_en pbias nbias refbias flagbias vdd vss
     - Gate voltages for one pump unit of 2.75 uA, ``refbias``, the gate of a 4-fin slvt diode at 2.75 uA for the reference path's starved sources, and ``flagbias``, the gate of a 4-fin lvt l640 diode at 2.75 uA for the pfd's phase-lock flag.
   * - loop_filter
     - vcp vc1 vctrl vss
     - vcp is the pump node (R1 and C2), vc1 the node between R1 and C1, vctrl the ring input after R2 and C3.
   * - vctrl_preset
     - preset0 preset1 vcp vc1 vdd vss
     - Code 0 off, 1 low, 2 mid, 3 high. A code drives both vcp and vc1 from the same tap, so C1 is charged directly.
   * - vctrl_monitor
     - vc1 mon_clk bias_en vc_low vc_high vdd vss
     - Both comparators decide on the rising edge of mon_clk and the flags hold until the next one. vc_low is high when vc1 was below 0.475 of the supply, vc_high when it was above 0.625. bias_en low turns the ladder and preamplifiers off and clears both flags.
   * - tspc23
     - fin p modin fo modout vdd vss
     - Divides by 3 once in each cycle of modin when p is high, else by 2.
   * - retimer
     - d clk div_pfd div_clk vdd vss
     - Separate output buffers for the detector and for the logic.
   * - out_buffer
     - in clk_out vdd vss
     - Drives 20 fF.
   * - divider
     - fin mc0 mc1 mc2 mc3 out vdd vss
     - N = 16 + 8 mc3 + 4 mc2 + 2 mc1 + mc0. Parent of four tspc23 cells.
   * - ashvel_core
     - ref_in clk_out band0..band4 mc0..mc3 trim0..trim3 pump_en inj_en bias_en pump_kick preset0 preset1 div_clk inj_seen phase_lock mon_clk vc_low vc_high vdd vss
     - Parent of every block. phase_lock is the pfd's flag. mon_clk, vc_low and vc_high are vctrl_monitor's, on vc1.

Sequencer logic
---------------

The sequencer ``ashvel_ctrl`` is SystemVerilog in ``rtl/``. Its codes to the core change on the
falling reference edge, and its registers are described in Sequencer (Registers).

.. list-table::
   :header-rows: 1
   :widths: 12 8 7 23 50

   * - Port
     - Direction
     - Width
     - Clock domain
     - Meaning
   * - ref_clk
     - in
     - 1
     - reference
     - 250 MHz reference clock.
   * - rst_n
     - in
     - 1
     - asynchronous
     - Reset, active low. Asserted at once and released on the clock of each domain. Register writes are taken from the third rising edge of ref_clk after rst_n rises, and earlier writes are lost.
   * - reg_we
     - in
     - 1
     - reference, rising edge
     - Register write enable.
   * - reg_addr
     - in
     - 3
     - reference, rising edge
     - Register address.
   * - reg_wdata
     - in
     - 8
     - reference, rising edge
     - Write data.
   * - reg_rdata
     - out
     - 8
     - combinational from reg_addr
     - Read data.
   * - div_clk
     - in
     - 1
     - div_clk
     - Retimed divider output at fout/N. It clocks the frequency counter.
   * - inj_seen
     - in
     - 1
     - reference, sampled on the rising edge
     - Ring sampled about 40 ps after the injection instant.
   * - phase_lock
     - in
     - 1
     - reference, sampled on the rising edge
     - Detector flag, reference and divider edges within about 30 ps. It changes after the falling
       edge and is ignored until pump_en has been high on two rising edges.
   * - vc_low, vc_high
     - in
     - 1 each
     - asynchronous, two-flop synchroniser each
     - vctrl_monitor's flags, held from one mon_clk rise to the next. Read 4 cycles after mon_clk.
   * - bias_en
     - out
     - 1
     - reference, falling edge
     - Bias enable.
   * - preset
     - out
     - 2
     - reference, falling edge
     - vctrl preset, 0 off (released), 2 mid, 3 high. The low preset (1) is not used.
   * - band
     - out
     - 5
     - reference, falling edge
     - Band code, 0 fastest.
   * - mc
     - out
     - 4
     - reference, falling edge
     - Divider code, N = 16 + mc.
   * - trim
     - out
     - 4
     - reference, falling edge
     - Pump current code, 1 to 15.
   * - pump_en
     - out
     - 1
     - reference, falling edge
     - Pump enable. Low holds the detector in reset.
   * - pump_kick
     - out
     - 1
     - reference, falling edge
     - Kick of the injection test, high while the pump is held.
   * - inj_en
     - out
     - 1
     - reference, falling edge
     - Injector enable.
   * - mon_clk
     - out
     - 1
     - reference, falling edge
     - vctrl_monitor's sample clock, high for one cycle in every 64 in lock while the monitor is armed.
   * - lock
     - out
     - 1
     - reference, rising edge
     - STATUS bit 0, tracking lock.
   * - inj_lock
     - out
     - 1
     - reference, rising edge
     - STATUS bit 1, injection lock.
   * - fallback
     - out
     - 1
     - reference, rising edge
     - STATUS bit 2, locked without injection, or cal_fail.
   * - cal_fail
     - out
     - 1
     - reference, rising edge
     - STATUS bit 3, calibration or lock failed.
