# Logic: isolated fb edges added up in the lock slip

The running slip in lock never moved back toward zero. One extra `fb` edge left it at +1 for good, so a second one
at any later time reached `LOCKTOL` (2) and dropped lock. Within 4096 cycles of lock that counted as a failed run,
and two such events in a long run set `cal_fail`.

- Fix: in lock, after every 128 consecutive cycles inside the phase window, the slip steps one count toward zero.
  A loop that really slips keeps most of its edges outside the 1 ns window, so it never earns a step back and the
  loss rules fire as before. Two extra edges within one window still drop lock.
- Check: new logic bench cases put 1 ns pulses on the DUT's `fb` pin three quarters into a reference cycle,
  30.02 us apart (`two_glitches_30us`) and 45 cycles apart (`two_glitches_1us`), or keep two of the model's `fb`
  rises 30.0 us apart from the pin (`two_missing_edges_30us`). The model's loop sees neither.

Both columns come from `python3 -m sampling_clock.logic` with the bench of commit `59befaa1` around the model, once
with the RTL of `d139714` and once with the RTL of `1069720`.

| case | RTL before | RTL after |
|---|---|---|
| `two_glitches_30us` | fail, `locked` fell 0.06 us after the second pulse | pass, `locked` held, `SLIPS` 0 |
| `two_missing_edges_30us` | fail, `locked` fell 0.09 us after the second missing edge | pass, `locked` held, `SLIPS` 0 |
| `two_glitches_1us` | pass, loss seen in 57 ns | pass, loss seen in 57 ns, one failed run, relock |
| `vco_stops_after_lock`, `locked` low after | 3.08 us | 3.08 us |
| `vco_stops_ring_1pct_fast`, `locked` low after | 1.98 us | 1.98 us |
| `ref_lost_10us`, `locked` low after | 1.43 us | 1.43 us |
| `loss_of_lock_rerun`, loss seen in | 114 ns | 114 ns |
