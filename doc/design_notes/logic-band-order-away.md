# Logic: a band inversion away from the chosen band, and a ring that ignores the trim

Two calibration failures passed with the wrong result.

- The band-order check compared the chosen band with its two neighbours only. With band 2 at 129 counts, band 3 at
  133 and band 4 at 125.5, the search ends on bands 3 and 4 and chooses band 4. Its neighbours are in order, so the
  part went on to lock, although band 4 reaches 1.44 GHz only at `vctrl` = 1.315 V, outside 0.6 to 1.2 V.
- With a silent VCO and a ring whose trim has no effect, the recount with `trim` moved cannot change, so the
  trim-offset check passed and the flat band counts failed the order check instead. The part reported cause 1, where
  `doc/pll_ctrl.rst` gives cause 2 for a ring that does not follow the VCO.

We changed the RTL in two places.

- The first eight cycles of the trim-offset check step through the table of band counts in code order. Every
  counted band must read less than the counted band before it, so an inversion anywhere among the four or five
  counted bands gives cause 1. This replaces the neighbour comparison and adds no count, so the sequence and every
  lock time are unchanged.
- The same pass keeps the highest and lowest count. Counts that all lie within one count of each other give cause 2,
  judged with the trim-offset recount and ahead of the band order. A working VCO cannot do this, because band 4 and
  band 2 or 6 are always counted and lie two band steps (about 6 counts) apart.

The order check still sees only counted bands and counts at the preset, never `vctrl`. `doc/pll_ctrl.rst` lists
what it cannot see.

Both rows come from the logic bench's two new cases around the model (`sampling_clock.model.Pll` with
`tests/cases/params_tt.json`). The RTL of `607d40e` was run with the two cases alone through
`sampling_clock.logic.run`, and the RTL of `e7ad23c` by `signoff sim signoff/sampling_clock.toml logic`. The
1.315 V is the model's lock point of band 4 with those counts.

| case | RTL before | RTL after |
|---|---|---|
| `band_order_reversed_away` | no `cal_fail` within 160 us | `cal_fail` with cause 1 at 33.6 us |
| `silent_vco_fixed_ring` | `cal_fail` with cause 1 at 33.6 us | `cal_fail` with cause 2 at 33.6 us |

The 30 earlier cases printed the same figures before and after, with lock times of 34.21 to 38.32 us after reset.
