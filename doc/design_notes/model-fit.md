# Model: block runs behind the fit

The edge-by-edge model (`sampling_clock/model.py`) takes every parameter from short block runs at the corner, made inside the `model` bench through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (`sampling_clock/blocks.py`). Each run drives the cells through their ports by name, so a port that is added or reordered stops the run instead of being wired wrongly.

| run | cells | what the model takes from it |
|---|---|---|
| `pump` | bias, pfd, cp, lpf | preset (operating point with `loop_en` low), UP and DN current at 0.2 to 1.6 V with the PFD driving the pump, reset overlap, R, C1 and the MIM part of C2 from an ac sweep of the filter, the pump's own capacitance on `vctrl` |
| `ring` | vco (off), bias, vddc, ilfd_dac, ilfd, tapbuf, tspc_div16, outbuf | free-running ring at trim codes 0, 3, 6, 9, 12 and 15, the rest interpolated |
| `lock_*` | vddc, ilfd_dac, ilfd, tapbuf, tspc_div16, outbuf, injected through 180 ohm | lock range at the ILFD input on the points of two bisection steps a side (`model-lock-search.md`), VCO edge to `fb` edge at 1.44 GHz |
| `vco_sweep` | vco, coil, bias, vddc, ilfd_dac, ilfd | every band at 0.4, 0.9 and 1.4 V in one run, 24 ns a point after a band step and 30 ns after a level step |
| `vco_preset` | the same, with `vctrl` on the pump at its preset and on the filter | the offset of every band from the held curves, and the preset as the mean of the loaded `vctrl` |
| `vco_lock` | the same | gain, capacitance on `vctrl` and the varactor lag from a 20 mV step at the lock point, 250 ns after the operating point, then five points across the lock range (`model-lock-range.md`) |
| `vco_start` | the same | `vco_en` to within 0.2 % of the settled frequency |

C2 in the model is the filter's MIM and wire, the pump's output and the varactor's capacitance measured while oscillating. The supply sensitivities come from `supply.sensitivities` at the lock band and `vctrl`.

We read the resistor through the ac sweep, never from the schematic's value, so the fault `tests/faults/filter_resistor.patch` moves R in the model as it does in the circuit.

## Readings that needed care

- The tank's common mode settles with a time constant near 35 ns after the operating point, and the VCO frequency drifts by about 4 MHz over it. A 20 mV step taken 100 ns after the start read 54 MHz/V instead of 83. The step now waits 250 ns.
- The varactor charge keeps creeping for at least 100 ns after a step, so the capacitance depends on when it is read. We take the charge 100 ns after the step with the leak before the step removed, which is the time scale of a 2 MHz loop. With the first VCO at tt this gave 1.90 pF, against 2.81 pF from the vco bench, which reads later and corrects differently. With the native-slice VCO it gives 2.96 pF at tt.
- The first `ring` runs used all 16 codes for 24 ns each and cost 74 s. Six codes over 16 ns agree with the long runs within 0.2 %, and the curve is close to straight, so the other codes are interpolated.

## Results

Runs `signoff sim signoff/sampling_clock.toml model --corner tt|ss|ff` on the schematic netlists of the native-slice VCO, with the bench entry added locally. All figures are model figures, and the jitter is an estimate.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| `bandwidth_mhz` | 1.724 | 1.902 | 1.798 | 1 to 3 |
| `phase_margin_deg` | 52.43 | 53.08 | 51.95 | 50 minimum |
| `lock_time_us` | 36.24 | 34.56 | 33.62 | 40 maximum |
| `supply_dj_pp_ps` | 4.634 | 8.198 | 4.502 | 10 maximum |
| `jitter_rms_ps` (estimate) | 1.813 | | | 1.5 maximum at tt |
| Icp·R against 500 uA · 10 kohm | 1.032 | 1.025 | 1.031 | within 0.9 to 1.1 |
| C2 (pF) | 3.323 | 2.846 | 3.161 | |
| varactor on `vctrl` (pF) | 2.956 | 2.436 | 2.834 | |
| KVCO at lock (MHz/V) | 74.55 | 83.28 | 76.07 | |
| CPU minutes of the bench | 10.1 | 6.5 | 7.0 | 6, and 4 more for noise at tt |

`lock_time_us` is the time from reset until the phase error stays within 1 % of a reference period, with the waits and counts of `doc/pll_ctrl.rst`. `locked` would rise at 39.11 us at every corner, because it waits for the end of a 128-cycle window. The block runs take 3.2 to 3.8 CPU-minutes of each bench, and the supply runs of `supply.sensitivities` about 3.3.

The margin is within 3 degrees of its row at every corner, because the varactor now adds 2.4 to 3.0 pF to C2 where the plan had 1.0 to 1.8 pF.

## Filter resistor fault

With `tests/faults/filter_resistor.patch` applied, the ac sweep reads R = 1.95 kohm at tt (the contacts keep part of it). With the native-slice VCO the model then gives 0.832 MHz and 19.2 degrees, against 1.724 MHz and 52.43 degrees without the patch, so `phase_margin` fails by a wide distance and `bandwidth` fails too. The patched run was the block fit and the loop figures alone at tt, with the sign-off tt header and the patched `build/netlist/lpf.spice`, without the supply and noise runs. With the first VCO the same run gave 20.6 degrees against 53.9.
