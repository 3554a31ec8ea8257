# Buffer bench

The buffer bench (`benches/buffer`) holds ring_vco with its real loads (the injector switched off, two
tspc23 cells, the retimer and out_buffer), and out_buffer drives clk_out into 20 fF. At each corner it
finds the band and vctrl that give 7.5 GHz with no mismatch, then at ss alone it runs 20 seeds with a
threshold offset on every device of ring_vco and out_buffer. Each run keeps the 1.5 ns after 3 ns at a
2 ps step (67 steps a period) and measures the duty cycle of clk_out at vdd/2 with `ashvel_measure duty`.
The rows take the mean less and plus three sample sigmas over the seeds.

All runs are schematic, made with `signoff sim` on a copy of the configuration that adds the bench,
on 2026-12-20.

## Mismatch model

The offset is `delvtrand` on each device, 25 mV/sqrt(nfin) sigma at 20 nm and 25 mV/sqrt(nfin L/20 nm)
at longer L, drawn by `ashvel_measure mismatch` from seeds 1 to 20. A one-device deck at tt showed that
the kit's BSIM-CMG model in ngspice takes `delvtrand` as an instance parameter and moves the gate
voltage at equal current by exactly the value given: 50.0 mV at 1 uA and at 20 uA for nmos_lvt and
pmos_lvt (20 nm, 2 fins), and 30.0 mV for nmos_rvt (40 nm, 4 fins). A positive value lowers the
threshold magnitude of either polarity.

## Results

| Corner | Band, vctrl | Frequency | Nominal duty | duty_low_pct | duty_high_pct | CPU |
|---|---|---|---|---|---|---|
| ss, 0.665 V, 105 C | 3, 0.3498 V | 7.4985 GHz | 49.30% | 47.59% | 51.37% | 171 s |
| tt, 0.70 V, 25 C | 7, 0.3493 V | 7.4966 GHz | 50.45% | not run | not run | 42 s |
| ff, 0.735 V, -20 C | 10, 0.3413 V | 7.4979 GHz | 51.80% | not run | not run | 43 s |

At ss the 20 seeds give a mean of 49.48% and a sigma of 0.63%. The lowest seed is 19 at 48.14%, and
the seeds run from 7.435 to 7.540 GHz because the offsets on the ring move its frequency.

- duty_low (at least 46%) and duty_high (at most 54%) are met at ss.
- The stretch row duty_low_stretch (at least 48%) is missed by 0.41%, and duty_high_stretch is met.
- The tt and ff runs stop after the nominal duty, because the rows stand at ss alone.
- `signoff run` on a configuration holding this bench alone judged duty_low and duty_high at ss and
  passed both.

## Fault

`tests/faults/output_pmos_width.patch` draws the output pmos of out_buffer with the nmos width
(40 fins in place of 64). Applied to a copy of the project and run the same way at ss, the nominal duty
falls to 45.91% and duty_low_pct to 44.27%, so duty_low is missed. Without the patch it is met at
47.59%. signoff's own faults check, with the [[fault]] entry for this patch, passed (377 s).
