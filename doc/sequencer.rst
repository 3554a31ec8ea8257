Sequencer rules
===============

The sequencer ``ashvel_ctrl`` is not built yet. These rules are part of its description and must hold
when it is written. Each one answers a failing case of the design review.

Start-up and tracking
---------------------

- The bias is enabled and given 64 reference cycles. Band calibration then counts every band once
  over a 64-cycle window with the pump off and vctrl held at its mid preset, and the band nearest
  N fref is chosen.
- The band is chosen so that N fref falls in the upper half of its fine range: at least one count
  above the band's mid-preset count and below its faster neighbour's. The ring's slope doubles from
  the lower to the upper half of the vctrl window, and in the upper half Kvco/f is 1.02 to 1.22 per
  volt at every corner and temperature end (``runs/ring.md``).
- At cold start the chosen band is counted at the mid and high presets over 1024-cycle windows, and
  Kvco/f is stored. The pump trim is set from it so that Icp Kvco/N holds the tracking bandwidth.
  At Kvco/f near 1.1 per volt the trim lands near 5, where one trim step is 20%.
- Counting windows open and close on the falling reference edge. A count of 64 +- 1 is on frequency.
  Lock is two consecutive on-frequency windows, and tracking that has not locked in 8 windows sets
  cal_fail.
- pump_en is raised on a falling reference edge, and while it is low the detector is held in reset.

Injection
---------

- Injection is enabled only when the detector phase error has stayed below about 30 ps for several
  reference cycles after frequency lock. A frequency count alone cannot see a divider edge that is
  more than one output period off, and injection would then capture a neighbouring ring edge.
- The injection test holds the pump, gives one kick and watches inj_seen for 32 cycles. The kick is a
  fixed charge delivered to the node between R1 and C1 (the charge_pump ``kick`` output), so that
  vctrl steps by about 0.1% of frequency with no transient across R1.
- inj_lock is set only when the phase error is again below about 30 ps after the test. The hop time
  ends only when both this and the injection test hold.
- A failed test turns injection off and sets fallback.

Hops and loss of lock
---------------------

- A write of NCODE starts a hop. The band comes from the table and is checked by one count.
- Before the band is chosen, the whole table is scaled by the ratio of the check count to its table
  entry, so that supply and temperature drift since calibration does not select a stale band. The band
  is then chosen again and recounted.
- A band search that cannot reach N fref within its fine range less one count rebuilds the table once
  before it sets cal_fail. In cal_fail the nearest band is held in fallback, and loss of lock no longer
  restarts calibration until the next NCODE write or reset.
- Otherwise loss of lock (two consecutive counts off by 2 or more) restarts from band calibration.
