# vco bench: stopped at the sign-off's 30 minutes

In the clean-clone sign-off of 3aff80a (`.ci/run`, 107.2 min), the vco deck gave no value at tt, ss or ff: sign-off stops a deck after 30 minutes unless the bench sets `minutes`, and each run had finished its band sweep (`f_low_ghz`, `f_high_ghz`, `overlap_mhz` in its log) and was inside the lock run when it was stopped. In the run of eabfa78 the same deck took 25 to 26 minutes a corner. This time a stand-alone `make loop` (the loop at tt, one more ngspice process for 63 minutes) and the flow bench's two threads ran beside the sign-off, and the load stayed at 9 to 11 on 8 cores, so every run took longer. Every other row of the run passed, and the four faults were caught.

The bench now has `minutes = 60`, as the loop has 90. Nothing in the deck changed. `signoff sim signoff/sampling_clock.toml vco -j 3` on a clean clone of a2db616 (run `vco_check`, schematic with the extracted ILFD as the load, about 25 minutes a corner at three at a time) met every vco row: `f_low_ghz` 1.273 / 1.216 / 1.334, `f_high_ghz` 1.557 / 1.499 / 1.618, `overlap_mhz` 27.6 / 22.0 / 33.7 and `start_us` 0.244 / 0.240 / 0.249 at tt / ss / ff. No whole sign-off has run with the change.
