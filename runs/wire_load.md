# Wire-load runs

`make wire-load` runs `tools/wire_load.sh build/wire_load`: every bench that holds a row (ring, model,
loop, pump, buffer) through `signoff sim signoff/ashvel.toml BENCH --at wire_scale=S` at 1x and 2x, and
the block benches of `tools/crossings.sh` (ring, ring top, injector, buffers, divider, kick) at tt, ss
and ff with `WIRE_SCALE=S`. `tools/wire_load_report.sh` then writes `doc/wire_load.rst`, which holds
every row at every corner where it applies with its limit, both figures, both margins and the block
figures that carry the loads. That file names the run of each figure, with its CPU and wall time.
Named benches can be run again into an existing run folder (`tools/wire_load.sh FOLDER ring model`).

## 2026-12-24

The first run was started at 03:11 on commit ada5251 with FARM_NGSPICE=1 and three sign-off
simulations at once, on 8 cores that three other workers shared. The loop bench starts several
ngspice runs per corner, so the machine ran about 45 simulations at a time for two hours, and the
runs took several times their usual wall time.

- The 2x pump run ended at 03:41 (static phase error 4.00, 6.07 and 3.39 ps at tt, ss and ff).
- The first queue runner was stopped at 04:35 so that the later benches would run on the commit with
  the ring walk's and the model bench's fixes (eddca44), but one of its job shells was stopped in its
  place and the runner went on. It started a 1x model run on the old commit at 05:15 into the folder
  that the new runner used, so both 1x model runs were stopped and the 1x model was run again alone.
- The 1x pump run lost its job shell, so its CPU was not recorded, and its ff corner passed the
  bench's 100-minute time-out. Its tt and ss figures (4.12 and 5.35 ps) equal those of the CI.
- Both loop runs passed 150 minutes in their pull-ins at ss and ff and were stopped at 05:38. The 2x
  loop at tt had ended (spur -48.2 dBc, power 3.74 mW, both locks, agreement 2.61% and 11.91%). The
  2x loop at ss and ff was started again alone on eddca44 at 05:40. The 1x loop rows are taken from
  the fresh-clone CI.
- The 2x ring run passed the bench's 15-minute time-out at three of its six conditions. A second try
  of all six at once passed it at all six and was removed. The ss and ff conditions were then run on
  two cores of their own (`taskset -c 0,1`), and so was the 2x buffer run, whose first try passed its
  10-minute time-out. The 1x buffer run was stopped, and its duty rows are taken from the CI. The 1x
  ring ran whole: range_low 3.41 to 3.50 GHz and range_high 8.69 to 8.96 GHz with the
  fast side's deciding band kept.
- The 2x model run at ff stopped in its injection deck (ngspice exit 1 after a run that did not end,
  "no simulations run") and stopped the same way when run again alone on the commit that repeats a
  deck whose operating point fails with noopiter, so the model rows at ff are not run at 2x. The
  deck's log shows singular-matrix warnings at xinjector.ckb and the inner drains of npull and
  ref_delay's nc1_3. It is not debugged yet.

What the 2x runs showed, beyond the rows (model bench, FARM_NGSPICE=1):

| Figure | tt 1x | tt 2x | ss 1x | ss 2x |
|---|---|---|---|---|
| Injector pulse | 25.89 ps | 32.79 ps | 33.23 ps | 44.65 ps |
| Path mismatch m | -0.08 ps | -5.49 ps | 1.29 ps | -7.42 ps |
| inj_seen sample after the gate | 49.2 ps | 72.2 ps | | |
| Jitter with injection (estimate) | 0.69 ps | 1.02 ps | 0.81 ps | 1.22 ps |
| hop_us | 1.944 us | 20 us (time-out) | 2.412 us | 20 us (time-out) |

The hop row is lost at 2x: at tt the inj_seen sample comes 72.2 ps after the gate, half a ring period
at N = 28, so every hop to N = 28 fails its injection test. The same sample delay missed the hop row
at ss, -20 C (`runs/crossings.md`). It stands in `signoff/pending` as `wire_load_hop` and
`inj_seen_sample_ss`. The injector pulse (budget 20 to 35 ps) and m (budget +-4 ps) also leave their
budgets at 2x at ss, while the spur row holds at tt with -48.2 dBc.

The 2x loop at ss, started again at 05:40, stopped at 07:36 in its held run below the lock point: the
injection measurement found the detector errors not converging (a ratio of 1.19 a cycle), so at ss with
double wire load the injector, whose pulse is 44.7 ps and m -7.4 ps there, does not pull the held ring
in. No 2x loop row at ss has a figure. The 2x loop at ff was still running when the session ended and
is not in the report. Both stand under `wire_load_report` in `signoff/pending`.

The window monitor's own nets carry no `wire_scale` (spice/vctrl_monitor.sp), so doubling the three
blocks' loads does not move its thresholds, spread, kickback or power. What moves is where the band
picks land against the thresholds, which `doc/wire_load.rst` gives as the window room at each load. That
is why the pending row of the monitor at double wire load was removed.
