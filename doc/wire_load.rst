Wire load
=========

.. Written by tools/wire_load_report.sh from the runs of `make wire-load` (tools/wire_load.sh).
   Edit the generator, not this file.

Nothing analog is drawn on ASAP7, so the layout's risk is carried by the wire loads. Every net
of the ring, the injector and the first divider cell takes ``wire_scale`` times its estimated
load (1 fF between blocks and 0.15 fF on a local net, each times ``cap_scale``). Here that load is
doubled, every bench that holds a row is run again at every corner where the row applies, and each
margin at 1x is set beside its margin at 2x. The model bench measures its own parameters under the
same loads, so the model rows take the doubled loads through the ring's tuning, the injector and
the dividers. The logic bench runs the committed parameter files and takes no wire load, so its
rows are not in the tables.

Runs
----

Every figure below is from the schematic, from the runs of ``tools/wire_load.sh`` in the table.
Each bench ran as ``signoff sim signoff/ashvel.toml BENCH --at wire_scale=S`` at the corners of
its rows, and the block benches as ``WIRE_SCALE=S tools/crossings.sh`` at tt, ss and ff. CPU is
the user and system time of each run and its children, and the runs shared the machine's cores
with each other and with other work.

.. list-table::
   :header-rows: 1

   * - Run
     - Load
     - Started (UTC)
     - Commit
     - ngspice
     - Exit status
     - CPU (s)
     - Wall (s)
   * - ring
     - 1x
     - 2026-12-24 05:19
     - eddca44 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - 0
     - 911
     - 1498
   * - ring
     - 2x
     - 2026-12-24 05:18
     - eddca44 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - 1
     - 494
     - 1756
   * - ring_ssff
     - 2x
     - 2026-12-24 06:05
     - eddca44 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - 0
     - 533
     - 270
   * - model
     - 1x
     - 2026-12-24 05:19
     - eddca44 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - 0
     - 1619
     - 1295
   * - model
     - 2x
     - 2026-12-24 05:18
     - eddca44 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - 1
     - 1536
     - 1253
   * - model_ff
     - 2x
     - 2026-12-24 05:53
     - ffd3312 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - 1
     - 467
     - 1417
   * - loop
     - 1x
     - 2026-12-24 03:11
     - ada5251 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - killed
     - 28
     - 8820
   * - loop
     - 2x
     - 2026-12-24 03:11
     - ada5251 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - killed
     - 5290
     - 8820
   * - loop_ss
     - 2x
     - 2026-12-24 05:38
     - eddca44 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - 1
     - 1935
     - 6941
   * - pump
     - 1x
     - 2026-12-24 03:11
     - ada5251 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - unread
     - not recorded
     - 6000
   * - pump
     - 2x
     - 2026-12-24 03:11
     - ada5251 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - 0
     - 2356
     - 1808
   * - buffer
     - 2x
     - 2026-12-24 05:47
     - eddca44 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - 1
     - 97
     - 606
   * - buffer_again
     - 2x
     - 2026-12-24 06:10
     - eddca44 (clean tree)
     - faster build (FARM_NGSPICE=1)
     - 0
     - 218
     - 283
   * - blocks
     - 1x
     - not run
     - 
     - 
     - 
     - 
     - 
   * - blocks
     - 2x
     - not run
     - 
     - 
     - 
     - 
     - 

The 1x figures of duty_high, duty_high_stretch, duty_low, duty_low_stretch, lock_fallback, lock_injection, lock_typical_fallback, lock_typical_injection, model_agreement_fallback, model_agreement_injection, power, spur, static_phase_error at the corners
that the run folder lacks are from the fresh-clone CI of commit ea3c600 started at 06:19 on 2026-12-24 (stock ngspice, six of the eight cores, runs/ci.md).

The block benches exit 2 because they leave out the detector, pump, preset and bias runs, which
carry none of the three blocks' loads. A run named with a corner ran that corner again. An exit
status 'unread' and CPU 'not recorded' mark a run whose queue runner was stopped while it ran, so
only its figures and wall time were kept (``runs/wire_load.md``). The runs with a CPU record
took 15484 CPU seconds in all.

Rows
----

Margin is the distance from the figure to the limit in the row's unit, positive when met, and in
brackets as a share of the limit's size. Stretch rows are marked (s). The last column names the
block figure that moved most at that corner among those that carry the row (next table).

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Limit
     - 1x
     - 2x
     - Margin 1x
     - Margin 2x
     - Change
     - Moved most
   * - bandwidth_high
     - ff
     - at most 8 MHz
     - 6.6944
     - not run
     - 1.306 (16%)
     - not run
     - 
     - no block figure at both loads
   * - bandwidth_high
     - ss
     - at most 8 MHz
     - 6.626
     - 6.6210
     - 1.374 (17%)
     - 1.379 (17%)
     - +0.005
     - no block figure at both loads
   * - bandwidth_high
     - tt
     - at most 8 MHz
     - 6.6057
     - 6.5919
     - 1.394 (17%)
     - 1.408 (18%)
     - +0.0138
     - no block figure at both loads
   * - bandwidth_low
     - ff
     - at least 3 MHz
     - 3.472
     - not run
     - 0.472 (16%)
     - not run
     - 
     - no block figure at both loads
   * - bandwidth_low
     - ss
     - at least 3 MHz
     - 3.3053
     - 3.3121
     - 0.3053 (10%)
     - 0.3121 (10%)
     - +0.0068
     - no block figure at both loads
   * - bandwidth_low
     - tt
     - at least 3 MHz
     - 3.3732
     - 3.3710
     - 0.3732 (12%)
     - 0.371 (12%)
     - -0.0022
     - no block figure at both loads
   * - duty_high
     - ss
     - at most 54 %
     - 51.362
     - 51.102
     - 2.638 (5%)
     - 2.898 (5%)
     - +0.26
     - no block figure at both loads
   * - duty_high_stretch (s)
     - ss
     - at most 52 %
     - 51.362
     - 51.102
     - 0.638 (1%)
     - 0.898 (2%)
     - +0.26
     - no block figure at both loads
   * - duty_low
     - ss
     - at least 46 %
     - 47.589
     - 47.311
     - 1.589 (3%)
     - 1.311 (3%)
     - -0.278
     - no block figure at both loads
   * - duty_low_stretch (s)
     - ss
     - at least 48 %
     - 47.589
     - 47.311
     - -0.411 (-1%)
     - -0.689 (-1%)
     - -0.278
     - no block figure at both loads
   * - hop
     - ff
     - at most 2.5 us
     - 1.788
     - not run
     - 0.712 (28%)
     - not run
     - 
     - no block figure at both loads
   * - hop
     - ss
     - at most 2.5 us
     - 2.412
     - 20.000
     - 0.088 (4%)
     - -17.5 (-700%)
     - -17.59
     - monitor highest landing below the high threshold (mV) -108.4%
   * - hop
     - tt
     - at most 2.5 us
     - 1.944
     - 20.000
     - 0.556 (22%)
     - -17.5 (-700%)
     - -18.06
     - injector inj_seen sample after the gate (ps) +46.8%
   * - jitter_fallback
     - ff
     - at most 5.0 ps
     - 1.6838
     - not run
     - 3.316 (66%)
     - not run
     - 
     - no block figure at both loads
   * - jitter_fallback
     - ss
     - at most 5.0 ps
     - 2.3494
     - 2.3520
     - 2.651 (53%)
     - 2.648 (53%)
     - -0.0026
     - ref_delay path mismatch m at the model lock point (ps) -677.7%
   * - jitter_fallback
     - tt
     - at most 5.0 ps
     - 2.0481
     - 2.0509
     - 2.952 (59%)
     - 2.949 (59%)
     - -0.0028
     - ref_delay path mismatch m at the model lock point (ps) -7214.7%
   * - jitter_injection
     - ff
     - at most 3.0 ps
     - 0.6183
     - not run
     - 2.382 (79%)
     - not run
     - 
     - no block figure at both loads
   * - jitter_injection
     - ss
     - at most 3.0 ps
     - 0.808
     - 1.2204
     - 2.192 (73%)
     - 1.78 (59%)
     - -0.4124
     - ref_delay path mismatch m at the model lock point (ps) -677.7%
   * - jitter_injection
     - tt
     - at most 3.0 ps
     - 0.6941
     - 1.0196
     - 2.306 (77%)
     - 1.98 (66%)
     - -0.3255
     - ref_delay path mismatch m at the model lock point (ps) -7214.7%
   * - jitter_injection_stretch (s)
     - ff
     - at most 2.5 ps
     - 0.6183
     - not run
     - 1.882 (75%)
     - not run
     - 
     - no block figure at both loads
   * - jitter_injection_stretch (s)
     - ss
     - at most 2.5 ps
     - 0.808
     - 1.2204
     - 1.692 (68%)
     - 1.28 (51%)
     - -0.4124
     - ref_delay path mismatch m at the model lock point (ps) -677.7%
   * - jitter_injection_stretch (s)
     - tt
     - at most 2.5 ps
     - 0.6941
     - 1.0196
     - 1.806 (72%)
     - 1.48 (59%)
     - -0.3255
     - ref_delay path mismatch m at the model lock point (ps) -7214.7%
   * - lock_fallback
     - ff
     - at least 1 
     - 1.0
     - not run
     - 0 (0%)
     - not run
     - 
     - no block figure at both loads
   * - lock_fallback
     - ss
     - at least 1 
     - 1.0
     - not run
     - 0 (0%)
     - not run
     - 
     - injector pulse width at the model lock point (ps) +34.4%
   * - lock_fallback
     - tt
     - at least 1 
     - 1.0
     - 1
     - 0 (0%)
     - 0 (0%)
     - +0
     - injector pulse width at the model lock point (ps) +26.7%
   * - lock_injection
     - ff
     - at least 1 
     - 1.0
     - not run
     - 0 (0%)
     - not run
     - 
     - no block figure at both loads
   * - lock_injection
     - ss
     - at least 1 
     - 1.0
     - not run
     - 0 (0%)
     - not run
     - 
     - injector pulse width at the model lock point (ps) +34.4%
   * - lock_injection
     - tt
     - at least 1 
     - 1.0
     - 1
     - 0 (0%)
     - 0 (0%)
     - +0
     - injector pulse width at the model lock point (ps) +26.7%
   * - lock_typical_fallback
     - tt
     - at least 1 
     - 1.0
     - 1
     - 0 (0%)
     - 0 (0%)
     - +0
     - injector pulse width at the model lock point (ps) +26.7%
   * - lock_typical_injection
     - tt
     - at least 1 
     - 1.0
     - 1
     - 0 (0%)
     - 0 (0%)
     - +0
     - injector pulse width at the model lock point (ps) +26.7%
   * - model_agreement_fallback
     - ff
     - at most 20 %
     - 10.413149
     - not run
     - 9.587 (48%)
     - not run
     - 
     - no block figure at both loads
   * - model_agreement_fallback
     - ss
     - at most 20 %
     - 0.972178
     - not run
     - 19.03 (95%)
     - not run
     - 
     - injector pulse width at the model lock point (ps) +34.4%
   * - model_agreement_fallback
     - tt
     - at most 20 %
     - 1.203675
     - 2.606392
     - 18.8 (94%)
     - 17.39 (87%)
     - -1.403
     - injector pulse width at the model lock point (ps) +26.7%
   * - model_agreement_injection
     - ff
     - at most 20 %
     - 11.019767
     - not run
     - 8.98 (45%)
     - not run
     - 
     - no block figure at both loads
   * - model_agreement_injection
     - ss
     - at most 20 %
     - 10.752344
     - not run
     - 9.248 (46%)
     - not run
     - 
     - injector pulse width at the model lock point (ps) +34.4%
   * - model_agreement_injection
     - tt
     - at most 20 %
     - 12.303296
     - 11.906241
     - 7.697 (38%)
     - 8.094 (40%)
     - +0.3971
     - injector pulse width at the model lock point (ps) +26.7%
   * - phase_margin
     - ff
     - at least 50 deg
     - 54.8609
     - not run
     - 4.861 (10%)
     - not run
     - 
     - no block figure at both loads
   * - phase_margin
     - ss
     - at least 50 deg
     - 60.0489
     - 60.0569
     - 10.05 (20%)
     - 10.06 (20%)
     - +0.008
     - no block figure at both loads
   * - phase_margin
     - tt
     - at least 50 deg
     - 61.0785
     - 61.0732
     - 11.08 (22%)
     - 11.07 (22%)
     - -0.0053
     - no block figure at both loads
   * - power
     - tt
     - at most 13 mW
     - 3.88214
     - 3.73597
     - 9.118 (70%)
     - 9.264 (71%)
     - +0.1462
     - injector pulse width at the model lock point (ps) +26.7%
   * - range_high
     - ff temp=-20
     - at least 7.5 GHz
     - 8.9621
     - 8.9351
     - 1.462 (19%)
     - 1.435 (19%)
     - -0.027
     - no block figure at both loads
   * - range_high
     - ff temp=105
     - at least 7.5 GHz
     - 8.7596
     - 8.7341
     - 1.26 (17%)
     - 1.234 (16%)
     - -0.0255
     - no block figure at both loads
   * - range_high
     - ss temp=-20
     - at least 7.5 GHz
     - 8.7842
     - 8.7077
     - 1.284 (17%)
     - 1.208 (16%)
     - -0.0765
     - no block figure at both loads
   * - range_high
     - ss temp=105
     - at least 7.5 GHz
     - 8.7904
     - 8.7074
     - 1.29 (17%)
     - 1.207 (16%)
     - -0.083
     - no block figure at both loads
   * - range_high
     - tt temp=-20
     - at least 7.5 GHz
     - 8.8432
     - 8.803600
     - 1.343 (18%)
     - 1.304 (17%)
     - -0.0396
     - no block figure at both loads
   * - range_high
     - tt temp=105
     - at least 7.5 GHz
     - 8.6875
     - 8.641200
     - 1.188 (16%)
     - 1.141 (15%)
     - -0.0463
     - no block figure at both loads
   * - range_low
     - ff temp=-20
     - at most 4.0 GHz
     - 3.4982
     - 3.4944
     - 0.5018 (13%)
     - 0.5056 (13%)
     - +0.0038
     - no block figure at both loads
   * - range_low
     - ff temp=105
     - at most 4.0 GHz
     - 3.4321
     - 3.4277
     - 0.5679 (14%)
     - 0.5723 (14%)
     - +0.0044
     - no block figure at both loads
   * - range_low
     - ss temp=-20
     - at most 4.0 GHz
     - 3.4381
     - 3.427
     - 0.5619 (14%)
     - 0.573 (14%)
     - +0.0111
     - no block figure at both loads
   * - range_low
     - ss temp=105
     - at most 4.0 GHz
     - 3.4532
     - 3.4391
     - 0.5468 (14%)
     - 0.5609 (14%)
     - +0.0141
     - no block figure at both loads
   * - range_low
     - tt temp=-20
     - at most 4.0 GHz
     - 3.4604
     - 3.453900
     - 0.5396 (13%)
     - 0.5461 (14%)
     - +0.0065
     - no block figure at both loads
   * - range_low
     - tt temp=105
     - at most 4.0 GHz
     - 3.4123
     - 3.405700
     - 0.5877 (15%)
     - 0.5943 (15%)
     - +0.0066
     - no block figure at both loads
   * - spur
     - ff
     - at most -30 dBc
     - -35.063971
     - not run
     - 5.064 (17%)
     - not run
     - 
     - no block figure at both loads
   * - spur
     - ss
     - at most -30 dBc
     - -35.945113
     - not run
     - 5.945 (20%)
     - not run
     - 
     - ref_delay path mismatch m at the model lock point (ps) -677.7%
   * - spur
     - tt
     - at most -30 dBc
     - -35.912626
     - -48.224678
     - 5.913 (20%)
     - 18.22 (61%)
     - +12.31
     - ref_delay path mismatch m at the model lock point (ps) -7214.7%
   * - static_phase_error
     - ff
     - at most 10 ps
     - 3.391262
     - 3.388219
     - 6.609 (66%)
     - 6.612 (66%)
     - +0.00304
     - no block figure at both loads
   * - static_phase_error
     - ss
     - at most 10 ps
     - 5.3543
     - 6.064959
     - 4.646 (46%)
     - 3.935 (39%)
     - -0.7107
     - ref_delay path mismatch m at the model lock point (ps) -677.7%
   * - static_phase_error
     - tt
     - at most 10 ps
     - 4.1188
     - 3.996595
     - 5.881 (59%)
     - 6.003 (60%)
     - +0.1222
     - ref_delay path mismatch m at the model lock point (ps) -7214.7%

Rows at 2x below a tenth of their limit's size, or lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- duty_high at ss: 51.102 at 2x against at most 54 (margin 2.638 at 1x, 2.898 at 2x)
- duty_low at ss: 47.311 at 2x against at least 46 (margin 1.589 at 1x, 1.311 at 2x)
- hop at ss: 20.000 at 2x against at most 2.5 (margin 0.088 at 1x, -17.5 at 2x)
- hop at tt: 20.000 at 2x against at most 2.5 (margin 0.556 at 1x, -17.5 at 2x)
- lock_fallback at tt: 1 at 2x against at least 1 (margin 0 at 1x, 0 at 2x)
- lock_injection at tt: 1 at 2x against at least 1 (margin 0 at 1x, 0 at 2x)
- lock_typical_fallback at tt: 1 at 2x against at least 1 (margin 0 at 1x, 0 at 2x)
- lock_typical_injection at tt: 1 at 2x against at least 1 (margin 0 at 1x, 0 at 2x)

The lock rows (at least 1) are pass or fail, so their margin is 0 whenever they hold.

Not run: bandwidth_high at ff (2x), bandwidth_low at ff (2x), hop at ff (2x), jitter_fallback at ff (2x), jitter_injection at ff (2x), jitter_injection_stretch at ff (2x), lock_fallback at ff (2x), lock_fallback at ss (2x), lock_injection at ff (2x), lock_injection at ss (2x), model_agreement_fallback at ff (2x), model_agreement_fallback at ss (2x), model_agreement_injection at ff (2x), model_agreement_injection at ss (2x), phase_margin at ff (2x), spur at ff (2x), spur at ss (2x). These stand in ``signoff/pending`` (wire_load_report).

Largest move
~~~~~~~~~~~~

The largest loss of margin at 2x is hop at tt, whose margin fell from 0.556 to -17.5, 722.2% of its limit.

Block figures
-------------

The block benches run at the corners' own temperatures. The Kvco/f is the model's at the point
of the lowest bandwidth, and the window room is where the model's band picks land against the
monitor's thresholds, from the notes of each model run.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Corner
     - 1x
     - 2x
     - Change
   * - injector
     - pulse width at the model lock point (ps)
     - tt
     - 25.89
     - 32.79
     - +26.7%
   * - injector
     - beta at the model lock point
     - tt
     - 0.3527
     - 0.3535
     - +0.2%
   * - injector
     - inj_seen sample after the gate (ps)
     - tt
     - 49.17
     - 72.20
     - +46.8%
   * - ref_delay
     - path mismatch m at the model lock point (ps)
     - tt
     - -0.075
     - -5.486
     - -7214.7%
   * - monitor
     - lowest landing above the low threshold (mV)
     - tt
     - 9.6
     - 8.7
     - -9.4%
   * - monitor
     - highest landing below the high threshold (mV)
     - tt
     - 23.3
     - 25.0
     - +7.3%
   * - ring_vco
     - band 0 at 0.45 V (GHz)
     - tt
     - not run
     - not run
     - 
   * - ring_vco
     - frequency near 6 GHz at the mid preset (GHz)
     - tt
     - not run
     - not run
     - 
   * - ring_vco
     - Kvco/f at the lowest bandwidth (per volt)
     - tt
     - not run
     - not run
     - 
   * - injector
     - pulse width (ps)
     - tt
     - not run
     - not run
     - 
   * - injector
     - beta
     - tt
     - not run
     - not run
     - 
   * - ref_delay
     - path mismatch m (ps)
     - tt
     - not run
     - not run
     - 
   * - tspc23
     - first cell toggle limit (GHz)
     - tt
     - not run
     - not run
     - 
   * - out_buffer
     - duty near 7.5 GHz (%)
     - tt
     - not run
     - not run
     - 
   * - injector
     - pulse width at the model lock point (ps)
     - ss
     - 33.23
     - 44.65
     - +34.4%
   * - injector
     - beta at the model lock point
     - ss
     - 0.3210
     - 0.3083
     - -4.0%
   * - injector
     - inj_seen sample after the gate (ps)
     - ss
     - 74.73
     - 115.15
     - +54.1%
   * - ref_delay
     - path mismatch m at the model lock point (ps)
     - ss
     - 1.285
     - -7.424
     - -677.7%
   * - monitor
     - lowest landing above the low threshold (mV)
     - ss
     - 10.3
     - 11.6
     - +12.6%
   * - monitor
     - highest landing below the high threshold (mV)
     - ss
     - 8.3
     - -0.7
     - -108.4%
   * - ring_vco
     - band 0 at 0.45 V (GHz)
     - ss
     - not run
     - not run
     - 
   * - ring_vco
     - frequency near 6 GHz at the mid preset (GHz)
     - ss
     - not run
     - not run
     - 
   * - ring_vco
     - Kvco/f at the lowest bandwidth (per volt)
     - ss
     - not run
     - not run
     - 
   * - injector
     - pulse width (ps)
     - ss
     - not run
     - not run
     - 
   * - injector
     - beta
     - ss
     - not run
     - not run
     - 
   * - ref_delay
     - path mismatch m (ps)
     - ss
     - not run
     - not run
     - 
   * - tspc23
     - first cell toggle limit (GHz)
     - ss
     - not run
     - not run
     - 
   * - out_buffer
     - duty near 7.5 GHz (%)
     - ss
     - not run
     - not run
     - 
   * - injector
     - pulse width at the model lock point (ps)
     - ff
     - 20.85
     - not run
     - 
   * - injector
     - beta at the model lock point
     - ff
     - 0.3768
     - not run
     - 
   * - injector
     - inj_seen sample after the gate (ps)
     - ff
     - 33.88
     - not run
     - 
   * - ref_delay
     - path mismatch m at the model lock point (ps)
     - ff
     - -0.936
     - not run
     - 
   * - monitor
     - lowest landing above the low threshold (mV)
     - ff
     - 9.8
     - not run
     - 
   * - monitor
     - highest landing below the high threshold (mV)
     - ff
     - 32.4
     - not run
     - 
   * - ring_vco
     - band 0 at 0.45 V (GHz)
     - ff
     - not run
     - not run
     - 
   * - ring_vco
     - frequency near 6 GHz at the mid preset (GHz)
     - ff
     - not run
     - not run
     - 
   * - ring_vco
     - Kvco/f at the lowest bandwidth (per volt)
     - ff
     - not run
     - not run
     - 
   * - injector
     - pulse width (ps)
     - ff
     - not run
     - not run
     - 
   * - injector
     - beta
     - ff
     - not run
     - not run
     - 
   * - ref_delay
     - path mismatch m (ps)
     - ff
     - not run
     - not run
     - 
   * - tspc23
     - first cell toggle limit (GHz)
     - ff
     - not run
     - not run
     - 
   * - out_buffer
     - duty near 7.5 GHz (%)
     - ff
     - not run
     - not run
     - 
   * - tspc23
     - toggle limit over 1.2 times band 0 at 0.45 V
     - tt
     - not run
     - not run
     - 
   * - tspc23
     - toggle limit over 1.2 times band 0 at 0.45 V
     - ss
     - not run
     - not run
     - 
   * - tspc23
     - toggle limit over 1.2 times band 0 at 0.45 V
     - ff
     - not run
     - not run
     - 

The tuning curves at tt with the 2x curves dashed are in plots/tuning.png.
