# Noise estimate: time step of the rail run

The `noise_rail` run of `noise.sources` injects a 1 mA current ripple at 40 MHz into `vddc` behind the VCO, ILFD, taps and output buffers, and reads how far every output edge moves per volt on `vddc`. The jitter estimate takes the worst edge's sensitivity times the rail's `.noise` spectrum. The same run gives the rail's load resistance for the pump's `.noise` deck. It ran at 100 time steps a VCO cycle (`model-bench-time.md`).

## Change

The rail run now takes 50 steps a cycle. Its term is about 0.0024 ps of the 0.87 ps estimate at tt, so a small change of the sensitivity cannot reach the printed jitter. Its start (30 ns) and window (2.2 ripple periods) are unchanged, and so is its check that the ring stays locked through the window.

## Results

Both runs were made at tt outside sign-off with the header, cells, lock band and `vctrl` of `build/cost3/main_tt`, and with that run's kick, bias-point and pump results read back, so only the rail run differs (`build/cost3/exp/rail_100`, `rail_50`).

| figure | 100 steps a cycle | 50 steps a cycle |
|---|---|---|
| worst edge sensitivity, ps/V | 468.92 | 470.48 (+0.33 %) |
| rail load, ohm | 528.81 | 528.91 |
| rail term, ps rms | 0.002361 | 0.002369 |
| `jitter_rms_ps` (estimate) | 0.8697065 | 0.8697065 |
| time points | 12248 | 6414 |
| CPU seconds, run one after the other (load 6 to 10) | 17.6 | 10.8 |

The other terms at tt are 0.744 ps from the pump, 0.427 ps from the VCO, 0.109 ps from the filter resistor and 0.094 ps from the reference. The whole bench at tt (`cand1_tt`) printed `jitter_rms_ps` = 0.8697, as `main_tt` did.
