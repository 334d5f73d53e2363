# Model: the varactor gate networks' lag

Each varactor slice gate sits on its coupling MIM to the tank and on about 7.9 kohm to its `vvar` offset. A step of `vctrl` therefore reaches the gate-to-channel voltage only in part at first, and the rest follows as the gate settles through its resistor. The VCO gain and the capacitance that the varactors draw from `vctrl` both show a fast share and a settled value, with one time constant.

The model used to take one gain and one capacitance, read 100 ns after a step, so it saw neither the pole-zero pair in the tuning response nor the drop of C2 above it. Both sit a few MHz above the loop's crossover and cost 1 to 2 degrees of margin there.

## What the model carries

The lag is described by three parameters, each fitted at the corner.

| parameter | meaning |
|---|---|
| `vco_fast_ratio` (r) | share of a `vctrl` step that the VCO frequency follows at once |
| `vco_lag_s` (tau) | time constant of the rest |
| `vctrl_cap_fast_ratio` (rc) | share of the settled varactor capacitance that is drawn at once |

In the loop gain the VCO gain is multiplied by (1 + s r tau) / (1 + s tau), a pole at 1/(2 pi tau) and a zero at 1/(2 pi r tau). The varactor part of C2 (`vctrl_cap_f`) is multiplied by (1 + s rc tau) / (1 + s tau). The rest of C2 (the MIM, the wire and the pump) is left as it was.

The edge-by-edge model (`Pll`) carries a third filter state, `vlag`, which follows `vctrl` with tau. The VCO runs on its tuning curve at r `vctrl` + (1 - r) `vlag`, and the varactors draw rc Cv from `vctrl` at once and the rest through `vlag`. The filter is still solved exactly for a constant pump current. The charge on the filter only integrates the current, and the two differences `vctrl` - C1 voltage and `vctrl` - `vlag` decay through two real modes, so the state and the integral of the tuning voltage follow in closed form. Without a lag (tau = 0) it is the old two-capacitor filter, and every earlier test gives the same result. A pytest case checks the closed form against a fourth-order Runge-Kutta solution with the pump on, off and reversed.

## Fit

The `vco_lock` run already steps `vctrl` by 20 mV at the lock point and holds it for 100 ns. We fit the tank's rising edges from 2 ns after the middle of the step's edge to 5 ns before the next point, as cycles = N0 + f1 t - A tau (1 - exp(-t/tau)). For each tau on a log grid from 2 to 200 ns the other three terms come from a linear least-squares fit, and the tau with the smallest residual is kept. The fast share is r = 1 - A / (f1 - f0), with f0 read over the 10 ns before the step. A fit that ends at either end of the grid, or a step that does not move the VCO, fails the run. The charge drawn from the source is averaged over each VCO cycle to remove the tank's ripple, the leak line of the 90 ns before the step is taken out, and a fit with the same tau gives rc.

The step still comes 250 ns after the operating point. A shorter wait looked safe from the frequency, which moved by less than 1e-5 from one 10 ns window to the next after 150 ns at tt, but the varactor charge still leaks along a curve there, and the leak line taken before the step then reads too much capacitance. At the same lock point and tt the three waits gave:

| wait before the step | `vctrl_cap_pf` | `vctrl_cap_fast_ratio` | `vco_fast_ratio` | `vco_lag_ns` |
|---|---|---|---|---|
| 170 ns | 3.682 | 0.670 | 0.847 | 28.77 |
| 200 ns | 3.240 | 0.779 | 0.843 | 27.79 |
| 250 ns | 3.032 | 0.848 | 0.844 | 26.54 |

The gain's lag hardly moves, and the capacitance falls by 0.21 pF from 200 to 250 ns, so it is not settled at 200 ns and the bench keeps 250 ns. The frequency before the step must now stay within 5e-5 (about 70 kHz) over the last two 10 ns windows, where the old check allowed 1e-3. These are model bench runs `signoff sim signoff/sampling_clock.toml model --corner tt` with the three waits. The filter changed between them, but it is not part of this run, and the step was taken at 0.674 V in each.

The loop bench's step fit (`blocks.fit_step`) uses the same run and fit at the preset, so the model that `model_agreement` compares with the transistor loop carries the same lag.

## Results

Model bench runs `signoff sim signoff/sampling_clock.toml model --corner tt`, `--corner ss` and `--corner ff` after the change (schematic netlists, R = 7.5 kohm and C1 = 61.2 pF). The step is taken at the lock point of each corner. These are model parameters fitted to schematic block runs.

| figure | tt | ss | ff |
|---|---|---|---|
| `vco_fast_ratio` | 0.844 | 0.902 | 0.828 |
| `vco_lag_ns` | 26.5 | 35.0 | 20.1 |
| `varactor_pole_mhz` | 6.00 | 4.55 | 7.91 |
| `varactor_zero_mhz` | 7.11 | 5.04 | 9.56 |
| `vctrl_cap_fast_ratio` | 0.848 | 0.876 | 0.842 |
| `vctrl_cap_pf` (settled) | 3.03 | 2.43 | 2.92 |

The loop bench's step fit reads the lag at the preset rather than at the lock point. In the loop bench run `signoff sim signoff/sampling_clock.toml loop --corner tt` with this filter it gave 0.875, 26.8 ns and 0.874, with C2 = 3.27 pF, and `model_error_pct` was 7.69 % (worst at cycle 20) with `lock_phase_ps` 25.0. The clean-clone sign-off run before the change, with the old filter and no lag, gave 5.9 % and 23.8 ps.
