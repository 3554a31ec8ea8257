Loop model
==========

The loop model is an event-driven C++ program (``build/bin/ashvel_model``, sources in ``model/``) that
runs the loop from the blocks' measured behaviour at one corner. The model bench measures the blocks
and writes one parameter file a corner (``make model-params`` commits them in ``model/params/``). The
model gives the tracking loop's bandwidth and phase margin, the jitter estimate, and the step runs that
the loop bench compares with its transistor runs.

Parameter file
--------------

One file holds a corner's blocks. The model bench (``benches/loop model``) writes it, and ``make
model-params`` commits the files of tt, ss and ff in ``model/params/``, each with a first line naming
its generator. A line is ``key = numbers`` in SI units, a key marked as rows is repeated once a row, and
the reader fails on an unknown, missing or repeated key, a wrong count of numbers or a word that is not
a number. The loop bench's own file for its step runs has no noise rows, no ``tuning_at`` rows and no
``monitor`` row.

.. list-table::
   :header-rows: 1

   * - Key
     - Numbers
     - Measured from
   * - ``corner``, ``vdd_v``, ``temp_c``, ``res_scale``, ``cap_scale``, ``fref_hz``
     - one each
     - the corner
   * - ``filter``
     - R1 C1 C2 R2 C3
     - loop_filter at the corner's passive scales
   * - ``tuning`` (rows)
     - band, vctrl, Hz
     - the ring with its core loads, every band that serves 4.0 to 7.5 GHz and one beyond each end, at
       least five vctrl points; in the loop bench's file, that bench's in-situ law of its band
   * - ``tuning_at`` (rows)
     - temperature in C, band, vctrl, Hz
     - the same walk at each end of the temperature range (-20 and 105 C) other than ``temp_c``, on the
       corner's header with only its temperature changed, so that calibration at one end can be
       tracked at the other
   * - ``preset``, ``preset_settle_s``
     - low, mid, high; s
     - vctrl_preset into the filter, and the worst settling to half a count
   * - ``monitor``
     - low V, high V
     - vctrl_monitor's two thresholds on vc1, nominal devices, bisected at the corner
       (``benches/model_monitor.sp``); not in the loop bench's file
   * - ``icp`` (rows)
     - trim, vctrl, up A, down A
     - the pump at every trim code and three vctrl points
   * - ``pump_leakage_a``, ``kick_charge_c``
     - A; C
     - the idle pump into vcp at the mid preset, and the charge that pump_kick takes from vc1
   * - ``pfd_reset_s``, ``pfd_balance_s``, ``pfd_lock_threshold_s``
     - s; s; early and late s
     - the detector and pump: both pump inputs high, the error of zero net charge at trim 8, the flag
   * - ``injection`` (rows)
     - lag, advance
     - one pulse on the free-running ring: the n1 fall's lag behind the gate, and how much earlier it
       comes
   * - ``inj_pulse_s``, ``inj_seen_delay_s``, ``ref_inj_delay_s``, ``ref_pfd_delay_s``
     - s each
     - the reference path: gate width, the sample after the gate, ref_in to the gate and to ref_pfd
   * - ``retimer_clock_cycles``, ``retimer_delay_s``, ``path_mismatch`` (rows)
     - cycles; s; Hz and s
     - the n1 fall to the retimer's clocking edge, that edge to div_pfd, and m
   * - ``noise_carrier_hz``, ``noise_ring``, ``noise_ref_inj``, ``noise_ref_pfd``, ``noise_div_pfd``,
       ``noise_pump`` (rows)
     - Hz; offset and PSD
     - the noise rows below (rad^2/Hz, s^2/Hz, A^2/Hz, single-sided)

The reader checks the whole file before it returns, and each refusal names the file, the line, the key
and the value. Beyond the form of a line it refuses:

- a value of zero or below for the supply, the scales, fref, every resistor and capacitor of the
  filter, the preset settling time, the pump currents, the detector's reset pulse and flag thresholds,
  the injector's pulse and inj_seen sample, the path delays, the noise carrier, and the offsets and
  densities of the noise rows,
- a band that is not a code from 0 to 31, a trim that is not 1 to 15, a temperature at or below
  -273.15 C, and ``retimer_clock_cycles`` outside 0 to 1, since it is a fraction of a ring cycle,
- a vctrl of a ``tuning``, ``tuning_at`` or ``icp`` row outside 0 to vdd_v, presets that do not rise
  from low to high within the supply, and monitor thresholds likewise,
- a band, in ``tuning`` or at one temperature of ``tuning_at``, with fewer than two rows or a
  frequency that does not rise strictly with vctrl (the rows may come in any order),
- two rows of one table at one abscissa (icp at one trim and vctrl, injection at one lag, a noise
  source at one offset), and fewer than two injection rows,
- a noise carrier that is not a whole multiple of fref.

``pump_leakage_a``, ``kick_charge_c``, ``pfd_balance_s``, the injection advance and the path mismatch
are signed measurements and are not held to a range.

Every command reads and checks its files before it prints, and ``logic`` reads all of its files before
the first case. ``step`` refuses a ``--vctrl`` outside the tuning rows of the band in use (for a band
past the rows, the end band whose curve it takes). ``rows``, ``window`` and ``step`` hold their figures
back until the last is made, so that a run that fails prints none. The one exception is
``jitter_injection_ps``, which ``rows`` leaves out with exit status 2 while it prints the others. The
threshold ratios of ``window`` are held to the window with their tolerance and drift, as ``rows`` holds
the file's own thresholds, and not to the tuning rows. Note that at ff the monitor's high threshold of
0.4591 V lies above the last tuning row at 0.45 V, so the rows there take lock points up to 0.4651 V on
the tuning curve's linear extension, and both the lowest bandwidth and the least phase margin at ff
fall at 0.4650 V (``ashvel_model rows`` on the ff file of ``make model-params`` of 2026-12-23, run
2026-12-24).

Time-domain loop
----------------

The time-domain loop in ``model/`` follows the core from one event to the next: reference edges,
injector gates, detector edges and resets, divider counts and the sample of inj_seen. Between events
every input of the filter is constant, so the filter is solved exactly and the ring phase is
integrated along that solution. Nothing is stepped on a fixed time grid, and a reference cycle takes
a few microseconds of CPU.

One call of ``Loop::cycle`` runs one reference cycle, from the falling reference edge before it to
the falling edge after it, and the logic's codes are set between calls. Each block is one file and
reads from the corner's parameter file alone.

The loop reads these keys of the parameter file.

.. list-table::
   :header-rows: 1

   * - Key
     - Block
     - Measured as
   * - filter
     - filter
     - loop_filter values at the corner, times res_scale and cap_scale
   * - preset, preset_settle_s
     - preset
     - vctrl settled at each preset code, and the worst settling to half a 64-cycle count after a change
   * - kick_charge_c
     - filter
     - charge taken out of vc1 when pump_kick is asserted
   * - tuning
     - ring
     - ring frequency against band and vctrl, with the ring loaded as in the core
   * - fref_hz, ref_inj_delay_s, ref_pfd_delay_s
     - reference
     - ref_in through vdd/2 to the injector gate and to ref_pfd, near 6 GHz
   * - retimer_clock_cycles, retimer_delay_s
     - divider and retimer
     - n1 fall to the retimer's clocking n2 edge in ring cycles, and that edge to div_pfd
   * - pfd_reset_s, pfd_balance_s, pfd_lock_threshold_s
     - detector
     - reset pulse with coincident inputs, error of zero net charge at trim 8 and the mid preset, and the flag's early and late thresholds
   * - icp, pump_leakage_a
     - pump
     - up and down currents against trim and vctrl, and the net current into vcp with pump_en high and no pulse
   * - injection, inj_seen_delay_s
     - injector
     - advance of the free-running n1 fall after one pulse against its lag, and the gate to inj_seen's sample

Filter
~~~~~~

The states are vc1, vcp and vctrl (R1 from vcp to vc1, C1 on vc1, C2 on vcp, R2 from vcp to vctrl,
C3 on vctrl). With node currents ``i`` the network is ``C dx/dt = G x + i``. It has no path to
ground, so G is singular. We take the modes of ``C^-1/2 G C^-1/2``, which is symmetric, and set its
zero mode exactly, with equal node voltages. Each mode then moves as

``z(s) = z0 exp(lambda s) + u (exp(lambda s) - 1) / lambda``

for a constant input ``u``, or ``z0 + u s`` in the zero mode, so that the pump's charge stays in the
filter to rounding. A sinusoidal current (a noise source of the transfers below) adds its own steady
term and the matching decay.

- The preset, while on, adds ``C1/tau`` from vc1 and ``C2/tau`` from vcp to the preset voltage, with
  ``tau = preset_settle_s / ln(10)``. vctrl follows through R2 and C3, so it reaches the tenth of the
  step a little after preset_settle_s.
- The kick is a charge step of ``-kick_charge_c`` on vc1 when pump_kick is asserted, and the same
  charge back when it is released.

Ring
~~~~

The ring phase is kept in cycles, with ``dphi/dt = f(band, vctrl(t))`` from the tuning rows (the
``Tuning`` cubic). The phase over an interval is a three-point Gauss-Legendre sum on parts of at most
0.5 ns and at most half the fastest filter mode. Inside one tuning segment it agrees with a fine
rectangle sum to 1e-10 of the phase. Where vctrl crosses a tuning point the cubic's curvature steps,
and the error rises to about 2e-9 (3 ns of pump current from an unsettled filter). n1 falls at every
whole phase and is high while ``frac(phi) >= 0.5``.

Reference, divider and retimer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Reference edges come at ``k T``, and an optional step S moves every edge from cycle C on (positive
S is a later reference, so the error falls by S). The injector gate is at ``ref + ref_inj_delay_s``
and ref_pfd at ``ref + ref_pfd_delay_s``.

The divider counts ``N = 16 + mc`` ring cycles. The retimer is clocked when the ring phase reaches
``k N + retimer_clock_cycles``, and div_pfd and div_clk rise retimer_delay_s later. The crossing is
found by Newton steps on the integrated phase. Because the injector moves the phase before the
retimer clocks, the retimer sees the edge that injection has just moved. A new mc code changes the
count in progress, so the next divider edge comes N new ring cycles after the last one.

Detector
~~~~~~~~

up rises at ref_pfd and dn at div_pfd, and both clear pfd_reset_s after the later of the two. An
edge that arrives while both are high is lost. pump_en low holds the detector in reset. The error of
a cycle is ``e = t(div_pfd) - t(ref_pfd)`` for the divider edge of the cycle nearest ref_pfd.

The balance point is placed with a constant charge over every reset pulse,

``Qb = -(Iup (treset + max(eb, 0)) - Idn (treset + max(-eb, 0)) + Ileak T)``

with Iup and Idn at trim 8 and the mid preset and ``eb = pfd_balance_s``, so the net charge of a
cycle is zero at eb there. phase_lock is read at the falling reference edge and is set when
``-EARLY < e < LATE`` (pfd_lock_threshold_s) with the pump enabled.

Pump
~~~~

The up and down currents are taken from the icp rows at the vctrl of each interval, linear in vctrl
between rows and held at the end rows, and linear in trim between trims that have rows.
pump_leakage_a flows into vcp whenever pump_en is high.

Injector
~~~~~~~~

With inj_en high, the injector acts at each gate instant. The lag of the nearest free-running n1
fall is taken from the ring phase and frequency at the gate (``-frac(phi) / f`` or
``(1 - frac(phi)) / f``), and the phase jumps by ``advance(lag) f``. The advance is linear between
the injection rows and held at the end rows. inj_seen is the n1 level inj_seen_delay_s after the
gate.

The loop does not read inj_pulse_s, whose effect is in the injection rows, or the path_mismatch rows.
The loop's own zero-lag error is ``e0 = ref_inj_delay_s + retimer_clock_cycles / f +
retimer_delay_s - ref_pfd_delay_s``, and -e0 can be compared with the path_mismatch rows as a check
of a parameter file. With the pump running the loop settles at the balance point and the ring drifts
by ``D = beta (eb - e0) / (1 - beta)`` a reference cycle (positive for a ring that falls behind).

Interface to the logic
~~~~~~~~~~~~~~~~~~~~~~

The codes are set between reference cycles and take effect at the falling reference edge. In the
model with the logic (``model/src/sequencer.cpp``) they come from the Verilated ``ashvel_ctrl``, which
drives them from flops on the falling reference edge. After each cycle the wrapper gives the logic
that cycle's div_clk edges (the div_pfd events, since div_clk is the retimer's other buffer), the
rising reference edge with the previous cycle's inj_seen, and the falling edge after which the
cycle's phase_lock is read. Register writes land on the next rising edge.

Outside the rows the model extends the ring and the pump so that failing cases end as they would on
the circuit. A band code beyond the measured bands takes the nearest end band's curve scaled by the
band step, continued geometrically. The ring's frequency never falls below a quarter of its lowest
row. The pump's up current falls to zero over 50 mV above its highest row and its down current over
50 mV below its lowest, as its sources leave saturation, so a loop that cannot reach its frequency
parks vctrl just outside the window.

.. list-table::
   :header-rows: 1

   * - Code
     - Values
     - Effect
   * - band
     - 0 to 31
     - ring law from the next interval on
   * - trim
     - 1 to 15
     - pump currents from the next pulse on
   * - mc
     - 0 to 15
     - N = 16 + mc, from the count in progress
   * - pump_en
     - 0 or 1
     - pump and leakage on, and the detector held in reset while low
   * - inj_en
     - 0 or 1
     - injector acts at the gate
   * - preset
     - 0 off, 1 low, 2 mid, 3 high
     - pulls vcp and vc1 to the preset voltage
   * - kick
     - 0 or 1
     - charge step on vc1 at each change

Each cycle returns one record.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - t_ref_s
     - reference edge
   * - error_s
     - detector error e, or NaN when no divider edge falls in the cycle
   * - vctrl_v, vc1_v
     - at the reference edge
   * - phase_lock
     - flag read at the falling reference edge
   * - inj_seen
     - n1 level at the sample instant
   * - div_count
     - div_clk edges between the two falling reference edges of the cycle
   * - output_phase_cycles
     - ring phase at the reference edge less N for every earlier cycle

Step command
~~~~~~~~~~~~

``ashvel_model step PARAMS --mode fallback|injection --band B --ratio N --trim T --vctrl V
--error-ps E --cycles K [--step-ps S --step-cycle C]`` starts in lock with vc1, vcp and vctrl at V
and the pump enabled. The ring phase is placed so that the first divider edge would come E after
ref_pfd with the injector off, found by secant steps on a copy of the loop. This is how the loop
bench places its reference edge, from the divider edge of a run without a reference. In injection
mode the first recorded error therefore already holds the first pulse. The command prints
``cycle = K ERROR_PS VCTRL_V`` at every reference edge, then error_end_ps and vctrl_end_v.

Measured transfers
~~~~~~~~~~~~~~~~~~

``measured_transfers`` settles the loop at the operating point, from the balance error, and then
perturbs one source at a time with a small sinusoid. The sources and their sizes are:

- ring frequency, sized for 0.2 ps of free-running phase at the carrier,
- injection instant, ref_pfd and div_pfd timing, 0.2 ps each,
- current into vcp, 1 nA,
- a voltage in series with R1 or R2, 1 nA times the resistor.

The output phase at every reference edge, less an unperturbed run of the same length, is locked in
over a whole number of periods after a settling time. The settling time is 1500 cycles in fallback.
With injection it is eight times the slow mode ``beta / ((1 - beta) Icp Kvco / (f0 C1))``, and at
least 1500 cycles. Below fref/256 the window is one period. Above it the window is 256 to 1024
cycles long, chosen so that the offset moves least to a frequency with an exact window. At exactly
fref/2 a cosine shows only one phase, so a sine run is added and the two together give the response
to a complex exponential.

The power gain is the squared output phase (rad) over the squared source, in the units of the
source's PSD (rad of free-running ring phase, s, A or V). With injection off the injection instant
reaches nothing, and its gain is given as zero. The pump's transfer is for a current flowing all the
time, and the gating by the reset pulse is applied to the pump's PSD by the noise sum.

The output phase is sampled at the reference edge, just before the injection pulse, where the ring's
deviation in a cycle is largest. With injection a slow deviation of the detector error appears there
divided by about 1 - beta, so at tt the injection-mode gains of the pump, R1 and the ring below 10 kHz
are 2.7 times the fallback gains (2026-12-23, a run outside the tests), and the injection-mode jitter
is on the high side of the cycle's average.

The injection-mode transfers fail where the settled lag of the injected edge lies outside the
injection rows. There the table gives no restoring advance, and the model would show a loop that
injection does not hold.

On the synthetic corner of the tests (first-cut filter, Kvco/f near 0.7 per volt, trim 8, N = 24),
the fallback ring transfer is held by the tests within 3% of ``|1/(1+G)|^2`` of the continuous loop
gain at 10 kHz, 120 kHz and 530 kHz, and within 5% of 1 at 80 and 125 MHz. In a run of the 20
offsets of the speed test the difference was under 0.5% at those low offsets. The same 20 offsets in
both modes with both settling times doubled moved no gain by more than 0.1% (synthetic corner,
2026-12-23, a run outside the tests).

Speed
~~~~~

The speed tests in ``model/tests/test_speed.cpp`` limit counts of the model's work and never its run
time, because CI runs on loaded machines with as few as two cores. Every reference cycle records the
events it takes from its queue, a stop at the divider count among them, and the pieces of the ring
phase integral, Newton's steps towards the divider count included. ``measured_transfers`` can also
report the reference cycles it runs, the trial cycles of the error placement among them. The times are
printed for information alone.

The model must be 1e4 times faster than the transistor loop, which takes about 15 s of CPU a reference
cycle (16.9 s for the loop bench's transistor pair at tt, Loop model runs, Model against transistors),
so a model cycle may take 1.5 ms. The counts below are those of ``make -C model test`` of 2026-12-24
on the synthetic corner with injection on.

.. list-table::
   :header-rows: 1

   * - Count
     - Now
     - Limit
     - Reason for the limit
   * - Events in a locked cycle, most of 20000
     - 8
     - 8
     - The five edges the cycle schedules, the divider count, div_pfd and the reset
   * - Pieces in a locked cycle, mean of 20000
     - 17.4
     - 24
     - Pieces of half the length give 25.4
   * - Pieces in a locked cycle, most of 20000
     - 44
     - 64
     - Room for a few Newton steps more where rounding differs
   * - Reference cycles of the transfers at 20 offsets
     - 895060
     - 1e6
     - About 3 s at the present cost of a cycle, and an eighth more cycles fails

A cycle's 4 ns in pieces of at most 0.5 ns, split at its events, come to at most 16 pieces, and the
search for the divider count adds the rest. The transfers spend most of their cycles in the
whole-period windows of the offsets under 1 MHz (25000 cycles at 10 kHz) and in the injection settling
of each run. The 25.4 pieces with pieces of half the length came from a trial build outside the
tests on 2026-12-24.

Runs of the model's tests on 2026-12-24, on a machine shared with ngspice runs of other benches, took
2.2 to 3.8 us a locked reference cycle and 2.4 to 2.8 s for the transfers. Charged with the whole
cycle, a piece took under 0.25 us, so 64 pieces stay far inside the 1.5 ms allowed.

Tracking loop
-------------

The tracking loop is modelled as a linear continuous-time loop around one lock point. We take the lock
point from the band rule that the sequencer uses and the pump trim from the sequencer itself, so that
the bandwidth rows cover every band that a band search can end on at the trim that the logic sets.

Calibration
~~~~~~~~~~~

A count is the number of whole div_clk cycles in a window of reference cycles::

    count = floor(W f / (N fref))        W = 64 for bands, 1024 for the slope

- The band table holds the 64-cycle count of every band of the ``tuning`` rows at the mid preset
  (``preset``, middle value).
- Band b is chosen when its count is at most 61 and band b-1 counts at least 62, the logic's rule with
  its margin of two counts. A faster neighbour that is not in the rows is taken to count above the
  target, because the rows stop only where the bands leave 4.0 to 7.5 GHz.
- For the rows we take every band for which the rule fires with each count read up to one count high
  or low. That is band b with a count of at most 62 under a neighbour of at least 61.
- The lock point is the vctrl at which the band runs at N fref on its tuning curve (``Tuning``, a
  monotone cubic through each band's points), and Kvco is the curve's local slope there. A choosable
  band that never reaches N fref inside its rows is left out with a note, since the sequencer would set
  cal_fail there.
- The slope and the trim come from a cold start of the model with the Verilated logic at N = 24
  (``logic_calibration``). The logic counts the slope once on the band it chose, stores SLOPE =
  round(1024 (c_high - c_mid) / c_mid) and sets the trim nearest to 500 / SLOPE
  (``doc/sequencer.rst``). Every hop keeps that trim, so it is the same at every N and band. For the
  rows the cold start is also run with the ring's rows of each temperature end, since the slope can be
  counted at either end and the ring then sit at the other.
- Icp is the mean of the up and down currents of the ``icp`` rows at that trim, linear in vctrl between
  rows and held at the end rows outside them.

Loop gain
~~~~~~~~~

The filter is the ``filter`` row (R1 vcp to vc1, C1 vc1 to ground, C2 vcp to ground, R2 vcp to vctrl,
C3 vctrl to ground), already scaled to the corner. Its transimpedance from the pump current to vctrl is::

    Y1 = s C1 / (1 + s R1 C1)      Y2 = s C2      Y3 = s C3 / (1 + s R2 C3)
    Z(s) = 1 / ((Y1 + Y2 + Y3) (1 + s R2 C3))

and the open-loop gain, with the detector's half-period sampling lag, is::

    G(s) = Icp Kvco Z(s) / (N s) x exp(-s T / 2)        T = 1 / fref

Kvco is in Hz/V and s in rad/s. The bandwidth is the first frequency at which ``|G / (1 + G)|`` falls
below -3 dB, and the phase margin is ``180 + arg G`` at ``|G| = 1``. The phase is summed from its
factors (``90 + arg Z - 180 f T`` degrees at f), so it does not wrap at -180 degrees.

With the architecture's first cut (Kvco/f 0.7 per volt, Icp 22 uA, N = 24, R1 5 kOhm, C1 40 pF, C2 1.0 pF,
R2 5 kOhm, C3 0.5 pF) the model gives a crossover of 3.02 MHz, a bandwidth of 4.65 MHz with 1.6 dB of
peaking, and 62.6 degrees (``make -C model test``, 2026-12-23).

Rows
~~~~

``ashvel_model rows PARAMS`` takes the rows at every lock point that the loop can hold in service
(``service_points`` in ``model/src/window.cpp``):

- vctrl from the low threshold less 6 mV to the high threshold plus 6 mV in 1 mV steps, that is the
  ``monitor`` thresholds widened by their 5 mV tolerance at 3 sigma and 1 mV of drift in one monitor
  period,
- every band that the rule can choose for some N from 16 to 30 with the ring at either temperature
  end, wherever its frequency there lies between 16 and 30 fref,
- the ring at each temperature end (``tuning`` and ``tuning_at``), with Kvco/f of that end's curve,
- each trim that the logic's cold start sets with the ring at either end, with Icp at that vctrl.

Because Icp Kvco / N = Icp (Kvco/f) fref at lock, N does not enter beyond the band's frequency range.

==================  ================================================
Figure              Taken over every lock point in service
==================  ================================================
bandwidth_low_mhz   lowest bandwidth
bandwidth_high_mhz  highest bandwidth
phase_margin_deg    lowest phase margin
==================  ================================================

Each figure has a note naming its vctrl, band, ring temperature, trim and the temperature at which it
was set, Kvco/f and Icp. A note gives the window room, the lowest and highest landing of a band pick
over every N and both ends with each count read one high or low, against the thresholds. The command
fails when the thresholds with their tolerance leave the window (0.20 V to 0.45 V at 0.665 V scaled
with the supply), or when an N has no band at either temperature end.

``ashvel_model window PARAMS [--margin COUNTS] [--product P] [--tolerance MV] [--drift MV] [--low RATIO
--high RATIO]`` is the tool that chose the band rule's margin, the trim product and the thresholds. It
replays the logic's slope count and trim rule in C++ for any margin and product, and prints where the
rows hold, where the picks land, the room between them, and with threshold ratios the rows between the
thresholds. ``tools/window_levers.sh`` writes ``runs/window.md`` from it.

Drift case
~~~~~~~~~~

With no monitor, drift after calibration could carry the lock point down into the knee while the counts
stay in lock. The lowest bandwidth and phase margin over the same lock points, but from the window's
bottom at 0.20 V, are printed as a note, not as a row, since the monitor keeps the lock point between
its thresholds.

Noise sources
-------------

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the model's
noise rows are estimates from simulated sensitivities and device noise. ``model_noise_rows BAND VCTRL``
in ``benches/lib/model_noise.sh`` writes them for the ring at its lock point near 6 GHz, from the decks
``benches/noise_*.sp``. ``make model-noise CORNER=tt`` runs the same function outside signoff and
prints the figures behind the rows. The recorded runs are in ``runs/noise.md``.

Ring
~~~~

We take the impulse sensitivity function of the free-running ring, loaded as in the core, from 21
charge kicks of 5 fC into n1 in one transient, against the same transient without kicks. The kicks
are spread over 21 phases of the cycle and placed at least 1.2 periods apart. Each edge shift is read
on the crossings of all three nodes between one period after its kick and the next kick. The ISF g(x)
is kept in rad/C, and Gamma = g q_max with q_max, the node's C vdd, taken as the ring's supply charge a
cycle shared over three nodes.

The combination follows Hajimiri and Lee (A general theory of phase noise in electrical
oscillators, IEEE Journal of Solid-State Circuits, 1998), with the ISF and the noise modulation both
taken from the circuit. The device noise comes from ``.noise`` with n1, n2 and n3 held at their
voltages at each of the 21 phases. The current in each holding source is the noise current into that
node, and it is split by device into thermal and flicker parts. We combine them per device:

- thermal noise that is still there at 10 GHz, through the rms over the cycle of the ISF times the
  device's own noise amplitude, S_phi = sum over devices of <(sum over nodes g_k(x) sqrt(S_k(x)))^2>
  / (2 pi f)^2
- thermal noise that reaches the nodes only below the carrier (the density at 100 MHz less that at
  10 GHz), through the dc of the same product
- flicker through the dc of the same product, with 1/f density and an extra 1/f in S_phi
- a device that reaches more than one node (the header bias) adds its nodes with one sign

The second case is the header bias replica, whose noise reaches every node through pbias. Its pole is
near 1.5 GHz at tt, well below the carrier, and the replica is the largest single source of the
ring's noise at tt and ss.

n2 and n3 take the ISF of n1 shifted by 14 and 7 of the 21 phases, which the ring's rotation gives
for equal stages. Kicks into n2 at tt gave an ISF within 1.4% of that in rms (``runs/noise.md``).

ASAP7's model cards carry no noise parameters, so all flicker noise is BSIM-CMG's default. The
flicker corner and the ring's 1/f^3 region are only as good as those defaults.

Edges
~~~~~

Each row is a sum over the stages of its path. A stage is held with its output at vdd/2 and its
inputs at the levels they reach during the edge, in a copy of its block cut to the devices that carry
the output current and those that bias their gates. The held current I and the noise current density
into the held output come from ``.noise``. The slew at vdd/2 comes from one transient of every path,
with the retimer clocked by an n2 edge of the ring run. The edge comes after tau = (vdd/2)/slew.

- Noise that is white beyond 1/tau (the density at 10 GHz) adds an independent S tau / (2 I^2) to each
  edge. The edges are sampled once a reference period, so this variance folds into 0 to fref/2 as
  2 sigma^2 / fref.
- The rest of the density, the flicker and the bias rail noise below its corner of about 100 MHz,
  moves the edge by tau dI/I and is kept at its own offset.

The stages are listed in ``noise_edge_stages``:

================ ===============================================================
Row              Stages
================ ===============================================================
noise_ref_inj    ref_buffer input and injector branch, injector nand and taper
                 to the pull-down gate
noise_ref_pfd    ref_buffer input and detector branch, ref_delay pulse gate,
                 taper, r1, r2, qb and its output
noise_div_pfd    retimer qb and detector buffer, both detector input stages
================ ===============================================================

The divider's last cell is not counted. The retimer samples its output with tens of ps of setup, so
its timing noise does not reach div_pfd. The detector's reference input stage is counted in
noise_div_pfd, because the model adds both rows into the detector error. Note that noise_ref_inj and
noise_ref_pfd share the ref_buffer input stage and refbias, so the two rows are correlated, while the
model takes them as independent.

Pump and filter
~~~~~~~~~~~~~~~

noise_pump is the output current noise of the charge pump at trim 8 with both output switches on, as
during the reset pulse, with cp_bias in the deck, into vcp and vc1 held at the mid preset. The model
gates it by the reset pulse. The filter's own resistor noise is computed by the model.

Jitter
------

The output phase noise at the carrier (``noise_carrier_hz``, 6 GHz) is the sum over the sources of
their power transfers times their spectra::

    S_out(f) = sum over k of |T_k(f)|^2 S_k(f)
    jitter   = sqrt(integral of S_out from 10 kHz to 125 MHz) / (2 pi f0)

All spectra are single-sided. The integral is taken on a log grid, as a power law between neighbouring
points. The lock point is the band chosen for N = f0 / fref with the calibrated trim.

Sources
~~~~~~~

The rows of each source are interpolated log-log and extended by their end slopes outside the rows.
With H = G / (1 + G) and w0 = 2 pi f0, the fallback transfers are analytic.

=========  ==================================  ========  ====================================
Source     Spectrum                            Unit      Fallback transfer to output phase
=========  ==================================  ========  ====================================
ring       ``noise_ring``                      rad^2/Hz  ``|1 / (1 + G)|^2``
ref_inj    ``noise_ref_inj``                   s^2/Hz    zero, because injection is off
ref_pfd    ``noise_ref_pfd``                   s^2/Hz    ``|H|^2 w0^2``
div_pfd    ``noise_div_pfd``                   s^2/Hz    ``|H|^2 w0^2``
pump       ``noise_pump`` x pfd_reset_s fref   A^2/Hz    ``|H|^2 (w0 T / Icp)^2``
resistor1  4kT R1 at temp_c                    V^2/Hz    ``|T1|^2 Kvco^2 / (f^2 |1 + G|^2)``
resistor2  4kT R2 at temp_c                    V^2/Hz    ``|T2|^2 Kvco^2 / (f^2 |1 + G|^2)``
=========  ==================================  ========  ====================================

- A timing error at either detector input is a reference phase of 2 pi fref times the error, which the
  loop multiplies by N H.
- The pump's current noise flows only while both sources are on, during the reset pulse, so its rows are
  scaled by ``pfd_reset_s x fref``. A pump current i is a detector error of ``i T / Icp``.
- T1 and T2 are the gains from a noise voltage in series with R1 or R2 to vctrl, with the pump as an
  open current source, ``T1 = Y1 / ((Y1 + Y2 + Y3) (1 + s R2 C3))`` and
  ``T2 = (Y1 + Y2) / ((Y1 + Y2 + Y3) (1 + s R2 C3))``. The ring turns vctrl into phase through
  ``Kvco / (j f)``, and the loop closes around it with ``1 / (1 + G)``.

Injection mode takes its transfers from the time-domain loop (``measured_transfers``), which perturbs
each source with a small sinusoid and reads the response at the reference edges. Its offsets are asked
for at 10 a decade, against 100 a decade for the analytic fallback transfers. On the synthetic parameter
set of the tests the coarse grid gives a fallback figure 0.3% below the fine one. Until those transfers
exist, ``rows`` prints the fallback figures and fails with exit status 2 and a message for
jitter_injection_ps.

Figures
~~~~~~~

===================  ====================================
Figure               Mode
===================  ====================================
jitter_fallback_ps   fallback, analytic transfers
jitter_injection_ps  injection, transfers of the loop run
===================  ====================================

Each jitter note names the largest source and the share of every source alone. Note that every jitter
figure is an estimate from simulated sensitivities and device noise, with flicker from the BSIM-CMG
defaults of the kit's model cards, because ngspice has no periodic noise analysis and its devices are
silent in a transient.

``--noise-table FILE`` writes S_out by source and in total for the plot, one row an offset, with a
first column of ``fallback`` or ``injection``.
