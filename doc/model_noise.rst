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
