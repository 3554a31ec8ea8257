Loop model
==========

Tracking loop
-------------

The tracking loop is modelled as a linear continuous-time loop around one lock point. We take the lock
point and the pump trim from the same calibration rules that the sequencer will use, so that the
bandwidth rows cover every band that a band search can end on.

Calibration
~~~~~~~~~~~

A count is the number of whole div_clk cycles in a window of reference cycles::

    count = floor(W f / (N fref))        W = 64 for bands, 1024 for the slope

- The band table holds the 64-cycle count of every band of the ``tuning`` rows at the mid preset
  (``preset``, middle value).
- Band b is chosen when its count is at most 63 and band b-1 counts at least 64. A faster neighbour
  that is not in the rows is taken to count above 64, because the rows stop only where the bands leave
  4.0 to 7.5 GHz.
- For the rows we take every band for which the rule fires with each count read up to one count high
  or low. That is band b with a count of at most 64 under a neighbour of at least 63.
- The lock point is the vctrl at which the band runs at N fref on its tuning curve (``Tuning``, a
  monotone cubic through each band's points), and Kvco is the curve's local slope there. A choosable
  band that never reaches N fref inside its rows is left out with a note, since the sequencer would set
  cal_fail there.
- The slope is counted once, at cold start, on the band chosen for N = 24. Two 1024-cycle counts at the
  mid and high presets give the chord ``kvco_f = (c_high - c_mid) / ((V_high - V_mid) c_mid)``.
- The trim is ``clamp(round(8 x 0.7 / kvco_f), 1, 15)``. Every hop takes the stored Kvco/f, so the trim
  is the same at every N and band.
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

``ashvel_model rows PARAMS`` runs every N from 16 to 30 and every choosable band of each, at the lock
point of that band and the calibrated trim.

==================  ================================================
Figure              Taken over N = 16 to 30 and every choosable band
==================  ================================================
bandwidth_low_mhz   lowest bandwidth
bandwidth_high_mhz  highest bandwidth
phase_margin_deg    lowest phase margin
==================  ================================================

Each figure has a note on stderr naming its N, band, vctrl, local Kvco/f, trim and Icp. A further note
gives the calibration's band, counts, Kvco/f and trim.

Drift case
~~~~~~~~~~

Drift after calibration can move the lock point down into the knee of the tuning law while the counts
stay in lock. We model it with the band and trim kept and N fref met at the low preset (0.25 V scaled by
vdd/0.70), or at the lowest vctrl of the band's rows where that is higher. Kvco there is the local
Kvco/f of the corner's own curve at that vctrl times N fref, and Icp is taken at that vctrl. The lowest
bandwidth and phase margin over every N and choosable band are printed as a note, not as a row, because
the specification's rows hold the calibrated lock points.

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
