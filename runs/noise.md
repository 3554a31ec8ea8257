# Noise rows of the model

The model's noise rows come from `model_noise_rows BAND VCTRL` in `benches/lib/model_noise.sh`, which
the model bench sources, with the decks `benches/noise_ring_isf.sp`, `benches/noise_ring_held.sp`,
`benches/noise_edges_tran.sp` and `benches/noise_pump.sp`. The method is in `doc/model.rst` (Noise sources).
ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure
below is an estimate from simulated sensitivities and device noise, from the schematic. ASAP7's model
cards carry no noise parameters, and all flicker noise is BSIM-CMG's default.

## Runs

`tools/model_noise.sh CORNER` (`make model-noise CORNER=...`) at the corner values of
`tools/corner_env.sh`, on the band and vctrl of `path_operating_point` in `tools/path_deck.sh`, on
2026-12-23. The rows below are from the runs with the stock ngspice (FARM_NGSPICE=0). The same runs
with FARM_NGSPICE=1 gave the same rows to every printed digit. Each corner's rows, joined to the other
keys of the reader's test text in `model/tests/test_params.cpp`, pass `build/bin/ashvel_model params`.

| Corner | Band, vctrl | Ring frequency | CPU, FARM_NGSPICE=0 | Wall | CPU, FARM_NGSPICE=1 | Wall |
|---|---|---|---|---|---|---|
| tt | 13, 0.40 V | 6.011 GHz | 45.0 s | 29.3 s | 36.9 s | 21.1 s |
| ss | 6, 0.30875 V | 6.053 GHz | 38.6 s | 22.1 s | 35.4 s | 20.4 s |
| ff | 15, 0.34125 V | 6.015 GHz | 43.3 s | 25.4 s | 41.8 s | 24.8 s |

The budget is 3 CPU minutes a corner with the stock build. CPU is the sum over the driver's children,
with up to three ngspice processes at a time, on a machine shared with other work (load average about
3), so the two builds' figures are within the machine's own spread.

## Ring

Estimates from simulated sensitivities and device noise, free-running ring loaded as in the core,
S_phi single-sided and scaled to the 6 GHz carrier (by under 2%).

| Figure | tt | ss | ff |
|---|---|---|---|
| S_phi at 10 kHz | 4.15e-4 rad^2/Hz | 3.77e-4 rad^2/Hz | 2.02e-4 rad^2/Hz |
| S_phi at 100 kHz | 5.11e-7 rad^2/Hz | 5.78e-7 rad^2/Hz | 2.64e-7 rad^2/Hz |
| S_phi at 1 MHz | 1.48e-9 rad^2/Hz | 2.59e-9 rad^2/Hz | 8.82e-10 rad^2/Hz |
| S_phi at 10 MHz | 1.11e-11 rad^2/Hz | 2.27e-11 rad^2/Hz | 7.07e-12 rad^2/Hz |
| L(1 MHz) | -91.3 dBc/Hz | -88.9 dBc/Hz | -93.6 dBc/Hz |
| Flicker corner | 377 kHz | 159 kHz | 283 kHz |
| Gamma rms of n1 | 1.40 | 1.39 | 1.47 |
| Gamma dc of n1 | -0.132 | 0.007 | -0.229 |
| q_max | 303 fC | 182 fC | 426 fC |

The plan needs about -82 dBc/Hz at 1 MHz including flicker, and the ring meets it at the three
corners by 6.9 to 11.6 dB. Gamma is g q_max, and q_max (the node's C vdd) is the ring's supply charge
a cycle shared over three nodes. The flicker corner is where the 1/f^3 part of S_phi equals the 1/f^2
part. It is set by the dc of each device's ISF-weighted noise, not by Gamma dc of the node alone,
which is why ss has a corner at all with Gamma dc near zero.

The header bias replica (Nrep_n and Nrep_p, 8 fins each at l40) is the largest single source at tt
and ss. Its noise reaches all three headers through pbias, so it acts on the ring as a whole. Shares
of S_phi's thermal and flicker parts, three largest devices, from the same runs:

| Corner | Thermal | Flicker |
|---|---|---|
| tt | Nrep_n 0.16, Nrep_p 0.11, Nfoot_on3 0.07 | Nrep_n 0.35, Nrep_p 0.30, Nfoot_on3 0.08 |
| ss | Nrep_n 0.19, Nrep_p 0.14, Nfoot_on3 0.07 | Nrep_n 0.28, Nrep_p 0.24, Nfoot_on1 0.09 |
| ff | Nrep_n 0.11, Nfoot_on3 0.09, Nfoot_on2 0.09 | Nfoot_on1, Nfoot_on2, Nfoot_on3 0.20 each |

The replica's noise into n1 at the first phase at tt falls from 1.0e-21 A^2/Hz at 100 MHz to
6.7e-22 at 1 GHz, 1.7e-22 at 3.2 GHz and 2.0e-23 at 10 GHz (held ring deck at that phase alone,
2026-12-23, FARM_NGSPICE=1), so the pole of pbias is near 1.5 GHz. Thermal noise that is gone by
10 GHz is therefore taken through the dc of the ISF product and not its rms. Taken through the rms,
as a first version of the bench did, the thermal part at tt read 20% higher and L(1 MHz) -90.7 dBc/Hz.

## Edges

Estimates from simulated sensitivities and device noise, single-sided timing noise of the edge time
sequence at the reference rate, and its rms over 10 kHz to 125 MHz.

| Row | Corner | S_t at 10 kHz | S_t at 1 MHz | S_t at 100 MHz | rms, 10 kHz to 125 MHz |
|---|---|---|---|---|---|
| noise_ref_inj | tt | 1.09e-33 s^2/Hz | 2.68e-34 s^2/Hz | 2.54e-34 s^2/Hz | 0.179 ps |
| noise_ref_inj | ss | 1.66e-33 s^2/Hz | 4.25e-34 s^2/Hz | 3.94e-34 s^2/Hz | 0.224 ps |
| noise_ref_inj | ff | 5.99e-34 s^2/Hz | 1.87e-34 s^2/Hz | 1.82e-34 s^2/Hz | 0.151 ps |
| noise_ref_pfd | tt | 1.21e-33 s^2/Hz | 3.67e-34 s^2/Hz | 3.55e-34 s^2/Hz | 0.211 ps |
| noise_ref_pfd | ss | 2.20e-33 s^2/Hz | 6.90e-34 s^2/Hz | 6.59e-34 s^2/Hz | 0.289 ps |
| noise_ref_pfd | ff | 6.18e-34 s^2/Hz | 2.22e-34 s^2/Hz | 2.17e-34 s^2/Hz | 0.165 ps |
| noise_div_pfd | tt | 3.47e-34 s^2/Hz | 1.44e-34 s^2/Hz | 1.42e-34 s^2/Hz | 0.133 ps |
| noise_div_pfd | ss | 8.73e-34 s^2/Hz | 3.68e-34 s^2/Hz | 3.63e-34 s^2/Hz | 0.213 ps |
| noise_div_pfd | ff | 1.72e-34 s^2/Hz | 7.24e-35 s^2/Hz | 7.14e-35 s^2/Hz | 0.095 ps |

The rms column is the row's own integral and not the model's jitter, which shapes each row by the
loop. At tt, three quarters of noise_ref_inj at 1 MHz is the injector branch of ref_buffer, half of it
noise below the bias rail's corner of about 100 MHz and half white noise beyond it. In noise_ref_pfd
the detector branch of ref_buffer (46%) and the slow replica stage r2 of ref_delay (19%) lead. The two rows share the ref_buffer input stage
and refbias, so they are correlated, which the model does not take into account. The figures of every
stage (held current, slew, tau, white sigma an edge) are printed by `tools/model_noise.sh` and kept
in `build/model_noise/CORNER/noise/figures.txt`.

## Pump

Estimates from simulated sensitivities and device noise, trim 8, both sources on, vcp and vc1 held at
the mid preset, cp_bias in the deck.

| Corner | S_I at 10 kHz | S_I at 1 MHz | S_I at 100 MHz | Net held current |
|---|---|---|---|---|
| tt | 2.70e-23 A^2/Hz | 2.52e-23 A^2/Hz | 4.04e-23 A^2/Hz | -2.1 nA |
| ss | 2.34e-23 A^2/Hz | 2.18e-23 A^2/Hz | 4.78e-23 A^2/Hz | 11.5 nA |
| ff | 3.33e-23 A^2/Hz | 3.15e-23 A^2/Hz | 3.79e-23 A^2/Hz | -3.2 nA |

The rise near 100 MHz was not traced to a device. The sources are at l640, and the flicker adds
only 7% at 10 kHz.

## Checks of the ISF

Runs of the ring part alone at tt (band 13, 0.40 V), 2026-12-23, FARM_NGSPICE=1. The first two
comparisons used a start run of 0.7 ns in place of the bench's 0.9 ns.

- A 1.6 ps step limit and the bench's 2.4 ps, both with 5 fC kicks, gave g within 2.3e11 rad/C at
  every phase, 3% of its peak of 7.9e12 rad/C.
- 10 fC kicks at 2.4 ps departed from 5 fC by up to 3.5e12 rad/C at two phases, so the bench stays
  at 5 fC.
- 2.5 fC and 5 fC kicks at 2.4 ps agree within 3.2e11 rad/C at every phase, 4% of the peak.
- Kicks into n2 in place of n1 gave an ISF of 4.55e12 rad/C rms against 4.62e12 rad/C for n1's
  shifted by 7 phases, as the bench takes it. Phase by phase they differ by up to 1.8e12 rad/C, at
  phases 1, 2, 6 and 7 of the grid.

## Not run

- The crossings at a lock point near 6 GHz, the temperature ends at tt, wire_scale 2 and mismatch
  seeds. The function ran to completion at ss_cold and ff_hot_low_vdd on the ss and ff band and vctrl
  (6.67 and 5.09 GHz there, 2026-12-23, FARM_NGSPICE=1) as a check that its operating points solve,
  and those figures are not recorded.
- Any comparison with a transient noise run, since trnoise can't be seeded.
- The ISF of n3 from kicks of its own, and of n2 at ss and ff. They are taken from n1 by the ring's
  rotation.
- The noise of the ring's loads and of the divider's last cell (see `doc/model.rst` (Noise sources)).
