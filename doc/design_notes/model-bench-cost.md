# Model bench: where its CPU time goes

The `model` bench fits the loop model from transistor block runs at the corner (`blocks.fit`), then runs the supply sensitivities (`supply.sensitivities`) at every corner and the noise sources (`noise.sources`) at tt. Almost all of its CPU time is ngspice, and every deck that holds the VCO and the ILFD pays 0.8 to 1.6 ms a time point, so the cost follows the time points. The Python part (fit, cold start and jitter) takes about 8 CPU seconds at tt.

Every run below is `signoff sim signoff/sampling_clock.toml model --corner C --out build/cost3/NAME`, with the schematic blocks and the drawn ILFD's extraction. `main_C` is the code of 8313bd8 and `cand1_C` the code with the three changes below. The machine was shared with other runs at loads of 4 to 11 on 8 cores, and the yardstick (`../shared/yardstick/run`) read 49.3 s at a load of 10.5, close to its idle figure, so these CPU times are near idle ones.

## Where the time goes

Time points and CPU seconds of each run in `main_tt`. The block runs are the same length at ss and ff, and the noise runs are made at tt only.

| run | time points | CPU s | what limits its length |
|---|---|---|---|
| `pump` (op, ac, six transients) | 4.8 k | 9.1 | |
| `ring` (six codes) | 5.0 k | 15.4 | seven periods at a floor under every corner |
| `lock_1440` and four search runs | 19.1 k | 27.3 | 36 ring cycles a run |
| `vco_sweep` | 45.1 k | 41.5 | settling test of every slot |
| `vco_preset` | 13.0 k | 20.7 | settling test, 5e-5 in the last window |
| `vco_lock` | 38.2 k | 33.4 | charge leak before the step, lag after it |
| `vco_start` | 23.1 k | 18.5 | start-up plus four windows |
| `supply_edges` | 36.0 k | about 46 | 2.1 ripple periods at 100 steps a cycle |
| `supply_vco` | 20.2 k | about 17 | 2.5 ripple periods, two VCOs |
| `noise_kick` | 63.4 k | about 48 | 80 ns start and 20 kicks at 200 steps a cycle |
| `noise_rail` | 12.2 k | about 17 | 2.2 ripple periods at 100 steps a cycle |
| `noise_bias`, `noise_pump` (`.noise`) | | about 2.5 | |

The supply and noise runs print no CPU time of their own, so their figures are the spans between their file times.

## Changes

- `model-lock-search.md`: the low side of the lock range search starts at its lowest point, and the search runs take 50 steps a cycle of `q0` and keep only the ring's outputs.
- `model-ring-run-length.md`: each ring run after the first lasts seven periods of the code before it.
- `model-rail-step.md`: the rail run takes 50 steps a VCO cycle.

No settling test, window or step of the fit, supply or kick runs was changed.

## Results

Every printed figure is the same to every digit at every corner. Apart from its CPU entry, `params.json` of each `cand1_C` run equals that of `main_C`, so the fitted parameters are the same to the last bit. All figures are model figures, and the jitter is an estimate.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `bandwidth_mhz` | 1.191 | 1.191 | 1.125 | 1.125 | 1.143 | 1.143 |
| `phase_margin_deg` | 56.16 | 56.16 | 57.21 | 57.21 | 53.85 | 53.85 |
| `bandwidth_lock_mhz` | 1.467 | 1.467 | 1.32 | 1.32 | 1.532 | 1.532 |
| `phase_margin_lock_deg` | 56.16 | 56.16 | 59.68 | 59.68 | 55.4 | 55.4 |
| `bandwidth_low_gain_mhz` | 1.191 | 1.191 | 1.125 | 1.125 | 1.143 | 1.143 |
| `bandwidth_high_gain_mhz` | 1.561 | 1.561 | 1.463 | 1.463 | 1.6 | 1.6 |
| `kvco_margin_mhz_per_v` | 82.17 | 82.17 | 79.72 | 79.72 | 60.17 | 60.17 |
| `vctrl_cap_margin_pf` | 2.77 | 2.77 | 2.781 | 2.781 | 2.995 | 2.995 |
| `vctrl_cap_bandwidth_pf` | 3.04 | 3.04 | 3.083 | 3.083 | 2.995 | 2.995 |
| `lock_range_low_v` | 0.6827 | 0.6827 | 0.6575 | 0.6575 | 0.7023 | 0.7023 |
| `lock_range_high_v` | 1.098 | 1.098 | 1.144 | 1.144 | 1.062 | 1.062 |
| `varactor_pole_mhz` | 5.929 | 5.929 | 4.292 | 4.292 | 7.821 | 7.821 |
| `varactor_zero_mhz` | 6.837 | 6.837 | 4.725 | 4.725 | 9.168 | 9.168 |
| `vco_fast_ratio` | 0.8672 | 0.8672 | 0.9083 | 0.9083 | 0.8531 | 0.8531 |
| `vco_lag_ns` | 26.84 | 26.84 | 37.09 | 37.09 | 20.35 | 20.35 |
| `vctrl_cap_fast_ratio` | 0.8571 | 0.8571 | 0.8931 | 0.8931 | 0.8602 | 0.8602 |
| `icp_r_relative` | 1.02 | 1.02 | 1.008 | 1.008 | 1.017 | 1.017 |
| `c2_pf` | 3.433 | 3.433 | 3.027 | 3.027 | 2.986 | 2.986 |
| `vctrl_cap_pf` | 2.77 | 2.77 | 2.202 | 2.202 | 2.658 | 2.658 |
| `r_kohm` | 7.504 | 7.504 | 8.652 | 8.652 | 6.351 | 6.351 |
| `kvco_mhz_per_v` | 82.17 | 82.17 | 74.19 | 74.19 | 83.51 | 83.51 |
| `vctrl_lock_v` | 0.8305 | 0.8305 | 1.1 | 1.1 | 0.86 | 0.86 |
| `lock_time_us` | 35.89 | 35.89 | 38.13 | 38.13 | 35.56 | 35.56 |
| `lock_time_best_us` | 33.73 | 33.73 | 34.13 | 34.13 | 33.56 | 33.56 |
| `locked_us` | 39.11 | 39.11 | 41.96 | 41.96 | 39.11 | 39.11 |
| `supply_dj_pp_ps` | 4.665 | 4.665 | 8.535 | 8.535 | 3.502 | 3.502 |
| `supply_dj_vco_pp_ps` | 3.039 | 3.039 | 6.433 | 6.433 | 2.115 | 2.115 |
| `supply_dj_edge_pp_ps` | 1.626 | 1.626 | 2.102 | 2.102 | 1.387 | 1.387 |
| `jitter_rms_ps` (estimate) | 0.8697 | 0.8697 | | | | |
| data rows of all runs (time points) | 281.6 k | 266.2 k | 203.7 k | 197.1 k | 205.9 k | 195.6 k |
| `cpu_minutes` | 5.06 | 4.74 | 3.52 | 3.50 | 4.00 | 3.90 |

The `cpu_minutes` of `main_C` and `cand1_C` were taken at different loads (4 to 7 before, 8 to 11 after). Run side by side at tt with the code of 8313bd8 in a second checkout (`pair_old_tt`, `pair_new_tt`, load 7 to 9), the bench took 4.91 CPU-minutes before and 4.65 after (-5.3 %), with every figure the same.

## Looked at and left

Each of these was judged from the waveforms of the `main_C` runs and was not simulated as a new deck.

- **A faster start of the VCO runs.** The tank reaches its amplitude within 10 ns of the start in `vco_lock` and `vco_preset` (1.136 V peak at 10 to 20 ns, 1.119 V at 170 ns). What is left to settle is the bias and the varactor gate networks, which a larger starting kick would not shorten.
- **An earlier first kick.** In `noise_kick` the tank amplitude still falls from 1.165 V at 70 ns to 1.14 V at 150 to 210 ns, so at 80 ns it is 2.2 % above its final value and at 60 ns 2.7 %, against the 3 % that sets the first kick. A kick 20 ns earlier would save about 9 % of that run and move the readings, so it was not tried.
- **The rail ripple in the supply edge run.** One run with both the 10 MHz supply ripple and the 40 MHz rail ripple would need a fit that separates the two over windows that are not whole periods of both. It would also save nothing at ss and ff, where no noise runs are made.
- **Coarser lock search runs on the high side from the top.** The lock test reads a division by four as locked as well, so a search from 2.76 GHz down could stop above a gap that the bisection steps over.

## Still open

After these changes the bench takes about 4.65 CPU-minutes at tt and about 3.5 and 3.9 at ss and ff on this machine. The 3.5 CPU-minutes a corner that the sign-off cost needs is not met at tt or ff. At tt the supply and noise runs alone take about 2.2 minutes (`supply_edges`, `supply_vco`, `noise_kick`, `noise_rail`), and each of them is now as long as its window and step allow. The four VCO block runs take about 1.9 minutes at every corner and were cut to their settling tests in earlier rounds (`signoff-cost.md`). A larger cut needs one of these:

- sharing a start-up between the VCO runs, which needs the lock band and the lock point worked out inside the ngspice run;
- a shorter start for the kick run, for example from initial conditions taken from a settled VCO;
- moving the noise runs at tt out of the critical corner's bench, which moves CPU time but does not remove it.
