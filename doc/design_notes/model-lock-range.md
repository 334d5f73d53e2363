# Model: judged over the lock range, from the loaded VCO

The model bench used to read `bandwidth`, `phase_margin` and `lock_time` at one operating point. The gain and the tuning curve came from runs with an ideal source on `vctrl`, and the lock time from one starting phase. Calibration can leave a part at any lock point of the band nearer the target, within half a band step of its frequency at the preset, and `loop_en` can rise at any phase of `fb`, so each of these rows is now judged at the worst of that set. Where two bands lie within a count of the same distance from the target, the search can also end on the other one, which is not judged (below).

## Loaded VCO

The VCO puts a ripple of 60 to 90 mV at twice its frequency onto `vctrl` when only the pump and filter hold it, and this raises the frequency by 2 to 4 MHz over the held curve (`model-loop-agreement.md`). The model bench now makes the `vco_preset` run of the loop bench's step fit at the lock band. Every band is moved by the one offset between the loaded frequency and the held curve at the loaded mean `vctrl`, and the preset becomes that mean. A uniform offset leaves the lock range in `vctrl` where it was, and the lock point moves down by 33 mV at tt. If the offset brings another band nearer 1.44 GHz at the preset, that band becomes the lock band, as the band search runs with `vctrl` loaded. A stand-alone ss run of the bench with the kit's plain ss library (no resistor and capacitor corner) met this case, band 2 moving to band 3, and this was not rerun. At the sign-off corners the band stays.

## Lock range and gains

The band search keeps the band whose frequency at the preset is nearest 1.44 GHz. If the curves move as a whole from part to part, that band locks wherever its curve lies between the midpoints to its two neighbours at the preset, so the range in `vctrl` is read off the lock band's curve (`model.lock_range_v`). This is the range of the band nearer the target. The choice compares whole counts (11.25 MHz at the VCO), so where two bands lie within a count of the same distance from the target either can be chosen; at ss this lets the search end on band 0, which locks below this range and whose gains the bench does not judge.

The `vco_lock` run now reads the lock band at five levels spread evenly from 50 mV below to 50 mV above that range, from the bottom up, 30 ns each (60 ns for the lowest, `model-range-varactor-capacitance.md`), after its 20 mV step. A slot of 30 ns leaves 4 to 6 % of each level step in the varactor lag, so each reading is corrected with the fitted fast share and time constant (`blocks.settle_points`), and the last two 10 ns windows of every slot must agree within the sweep's 0.1 %. Inside the span of these levels the lock band's curve uses only the lock run's points, so the slope is never taken between two runs. Outside it the sweep's 0.4 V and 1.4 V points stay.

The gains are the lock point's own 20 mV gain and the slope of every curve segment that reaches into the range, each with the varactor capacitance over the same span (`model-range-varactor-capacitance.md`). The bench judges `phase_margin` at the point with the smallest margin and `bandwidth` at the lowest or highest bandwidth, whichever is nearer its limit, and prints the lock point's own figures beside them.

| printed figure | meaning |
|---|---|
| `phase_margin_deg`, `bandwidth_mhz` | judged figures |
| `phase_margin_lock_deg`, `bandwidth_lock_mhz` | at the lock point's own gain |
| `bandwidth_low_gain_mhz`, `bandwidth_high_gain_mhz` | lowest and highest bandwidth of the range (at its lowest and highest gain in every run so far) |
| `vctrl_cap_margin_pf`, `vctrl_cap_bandwidth_pf` | varactor capacitance of the judged margin and bandwidth |
| `kvco_margin_mhz_per_v` | gain of the judged margin |
| `lock_range_low_v`, `lock_range_high_v` | the range in `vctrl` |

The lag is taken at the lock point for every gain. The smallest margin need not come at the steepest gain: at ff it comes at the lowest, where the crossover falls toward the filter zero.

## Lock time

`model.cold_start` runs both calibrations once. At `loop_en` the loop is copied eight times, each with the divider moved by one eighth of a feedback period, and `lock_time_us` is the slowest of the eight. `lock_time_best_us` gives the fastest.

## Results

Runs `signoff sim signoff/sampling_clock.toml model --corner C` (schematic netlists, R = 7.5 kohm, C1 = 61.2 pF). All figures are model figures, and the jitter is an estimate.

Before the change (R = 10 kohm, C1 = 45 pF, held curves, one lock point and one phase), tt is the model bench run `signoff sim signoff/sampling_clock.toml model --corner tt` made just before, and ss and ff are the clean-clone sign-off run of the README.

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| `phase_margin_deg` (judged) | 51.20 | 54.45 | 51.3 | 57.62 | 52.2 | 54.26 |
| `phase_margin_lock_deg` | | 55.84 | | 57.88 | | 54.51 |
| `bandwidth_mhz` (judged) | 1.716 | 1.282 | 1.85 | 1.186 | 1.81 | 1.212 |
| `bandwidth_lock_mhz` | | 1.282 | | 1.478 | | 1.301 |
| `bandwidth_high_gain_mhz` | | 1.569 | | 1.513 | | 1.620 |
| `kvco_mhz_per_v` (lock point) | 75.5 | 70.69 | | 83.42 | | 69.41 |
| `kvco_margin_mhz_per_v` | | 88.84 | | 85.63 | | 64.01 |
| `lock_range_low_v`, `lock_range_high_v` | | 0.688, 1.097 | | 0.657, 1.146 | | 0.705, 1.062 |
| `vctrl_lock_v` | 0.757 | 0.724 | | 0.993 | | 0.755 |
| `lock_time_us` (slowest phase) | 35.18 | 36.44 | 34.4 | 35.91 | 34.4 | 35.98 |
| `lock_time_best_us` | | 34.04 | | 34.20 | | 34.02 |
| `supply_dj_pp_ps` | 4.239 | 4.232 | 7.76 | 7.969 | 3.29 | 3.218 |
| `jitter_rms_ps` (estimate) | 0.908 | 0.832 | | | | |
| `c2_pf` | 3.60 | 3.69 | | 3.24 | | 3.20 |
| `r_kohm` | 10.0 | 7.50 | | 8.65 | | 6.35 |

The judged bandwidth is the one at the lowest gain at every corner, since it lies nearer 1 MHz than the highest lies to 3 MHz. The eight phases span 2.4, 1.7 and 2.0 us of lock time at tt, ss and ff. The first phase is the one the old bench read, and at tt it is also the slowest. It locks 1.3 us later than in the old run, because the loop is slower and the loaded lock point lies 0.17 V from the preset instead of 0.13 V.

## Bench time

The new runs add CPU time. `vco_preset` is 180 ns with the pump's transistors in the deck, and `vco_lock` grows from 450 to 500 ns for the five range points. Two runs were cut where the reading does not change:

- Each `ring` run stopped at 30 ns, while its reading ends after six periods. A run now lasts 7 periods of a floor 20 % under the slowest corner's ring at that code (0.8 x (300 + 35 x code) MHz) after its 5 ns settling time, 135 ns in all instead of 180. At ss the six codes read exactly the same frequencies as before. A run at 24 ns for every code had failed its measure at code 0 at ss (291 MHz), which is why the length follows the code.
- The 1.44 GHz divider run is 36 ring cycles instead of 52, as in the step fit. The divider delay read at tt moved from 833.67 to 833.50 ps, and the lock check of that run still passes.

Every run now saves only the vectors it reads. For `vco_lock` this made no difference (73.9 CPU seconds with the `save` line against 73.1 without, the two decks run side by side at tt).

CPU seconds of each run in the bench, from `cpu_seconds.txt` of each run folder. The machine was more heavily loaded for the runs after the change. At tt the unchanged `vco_sweep` deck took 10 % longer, and `vco_start`, changed only in its `vctrl` level and its saved vectors, 35 % longer.

| run | tt before | tt | ss | ff |
|---|---|---|---|---|
| `pump` | 29.2 | 26.4 | 37.5 | 57.8 |
| `ring` | 58.8 | 49.5 (30 ns runs) | 51.0 | 60.5 |
| `lock_1440` | 19.6 | 11.2 | 15.8 | 16.7 |
| the four `lock_low`, `lock_high` runs | 54.3 | 55.4 | 63.2 | 68.2 |
| `vco_sweep` | 94.0 | 103.9 | 123.5 | 110.7 |
| `vco_preset` | | 56.9 | 60.1 | 55.9 |
| `vco_lock` | 74.2 | 90.5 | 89.9 | 81.0 |
| `vco_start` | 42.9 | 57.9 | 58.0 | 57.1 |
| bench `cpu_minutes` | 10.71 | 14.48 | 12.06 | 12.40 |

The old and the new bench code were also run stand-alone at ss on the same netlists (`python3 -m sampling_clock.model --corner ss`, the kit's plain ss library), the new one started 16 minutes after the old one, so the two overlapped only in part. The block runs took 547.5 and 539.0 CPU seconds and the whole bench 12.64 and 13.36 CPU-minutes. The bench's CPU time is therefore not lower than before. The cuts above take about as much as the loaded run and the range points add, the eight lock phases add about 10 s of Python, and the supply and noise runs are unchanged here.
