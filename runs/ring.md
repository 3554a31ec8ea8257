# Ring bench, first cut

`signoff sim signoff/ashvel.toml ring --corner C`, schematic, run 2026-12-20. The ring is loaded by
the injector (off), two tspc23 cells, the retimer and the output buffer into 20 fF. Each corner runs
at -20 and 105 C.

| Condition | two_band_low_ghz | two_band_high_ghz | band 0, 0.325 V | band 16, 0.325 V | band 31, 0.325 V | fine range, least | top step | ring power, band 16 |
|---|---|---|---|---|---|---|---|---|
| tt -20 C | 3.233 | 13.122 | 12.334 GHz | 5.188 GHz | 3.322 GHz | 19.17% | 7.45% | 3.62 mW |
| tt 105 C | 2.852 | 11.718 | 11.260 GHz | 4.699 GHz | 3.006 GHz | 19.10% | 7.52% | 3.51 mW |
| ss -20 C | 2.795 | 10.897 | 10.178 GHz | not kept | not kept | not kept | not kept | not kept |
| ss 105 C | 2.481 | 9.794 | 9.361 GHz | not kept | not kept | not kept | not kept | not kept |
| ff -20 C | 3.557 | 15.142 | 14.283 GHz | 5.792 GHz | 3.653 GHz | 18.13% | 7.39% | 5.57 mW |
| ff 105 C | 3.136 | 13.488 | 12.994 GHz | 5.228 GHz | 3.291 GHz | 17.82% | 7.42% | 5.36 mW |

The ss run's folder was emptied by the next run, so only the figures that signoff printed for it
are kept (two-band cover and band 0).

- Rows range_low (at most 4.0 GHz) and range_high (at least 7.5 GHz) are met at every corner and
  both temperature ends.
- Spread s at band 0, mid vctrl: 14.283 / 9.361 = 1.53 (ff -20 C over ss 105 C). The first ring,
  with stand-in loads, gave 1.55. The bank spans band 1 to band 30 by 3.38 at tt, against
  2.08 s = 3.18.
- Kvco at 6 GHz (band 12, tt 25 C, ring bench before the final loads): 4.9 GHz/V averaged over the
  window, Kvco/f 0.84 per volt, 2.8 GHz/V in the lower half and 7.1 GHz/V in the upper half.
- One bench run takes about 9 minutes of one core (547 s at tt before the 1 GOhm shunt).
