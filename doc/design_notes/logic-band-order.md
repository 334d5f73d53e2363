# Logic: the band order was checked on one pair only

The band-order check compared the two bands of the last pair, which the binary search had already placed on either
side of 128 counts, so it could not fail. A band curve with band 3 faster than band 2 locked on band 2 at
`vctrl` = 1.19 V, at the edge of the pump's range, and was not flagged. A silent VCO and a dead `fb` both reported
cause 1, because the order check ran before the trim-offset check, where the register description gives cause 2.

We made two attempts. Lock times below are from the logic bench's cold-start, band-step and loss cases (model).

1. After the pair, one more 140-cycle count at the chosen band's far neighbour, and the trim-offset check shortened
   to 64 cycles with its count doubled to hold the lock time. All 28 cases passed, but `locked` rose 38.14 to
   39.28 us after reset (`band_step_10_gain_low` the latest), against 36.34 to 37.39 us before. We did not keep it,
   because it left 0.7 us to the 40 us limit and halved the resolution of the trim-offset check.
2. Every band count is kept in a table of eight. The pair around 128 and the chosen band's two neighbours are
   counted only where the search has not visited them, which is one count at most because the search always
   visits band 4 and either 2 or 6. The trim-offset check keeps its full window and is judged first. All 30 cases
   of the final bench pass, and `locked` rises 33.92 to 37.50 us after reset. The sequence is never longer than
   before by more than the one cycle of band choice after each count.

- Cost: the table takes 86 flops. The sky130hd tt mapping grows from 210 flops and 12064 um2 to 296 flops and
  17730 um2.
- The model's sequencer (`sampling_clock/model.py`) makes one count after the search in every case, which is the
  RTL's longest sequence, so its `lock_time` stays the worst case to within the two one-cycle band choices.

Causes from `python3 -m sampling_clock.logic` with the bench of commit `59befaa1` (model):

| case | RTL of `d139714` | RTL of `1069720` |
|---|---|---|
| `band_order_reversed` | no `cal_fail` within 160 us | cause 1 |
| `band_order_reversed_below` (band 1 slower than band 2) | no `cal_fail` within 160 us | cause 1 |
| `silent_vco` | cause 1 | cause 2 |
| `dead_fb_after_vco_en` | cause 1 | cause 2 |
| `vco_stops_after_lock` | cause 1 | cause 2 |
| `vco_stops_ring_1pct_fast` | cause 1 | cause 2 |
| `free_running_ring` | cause 2 | cause 2 |
| `bands_all_high`, `bands_all_low` | cause 3 | cause 3 |
