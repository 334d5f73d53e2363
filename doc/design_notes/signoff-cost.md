# Sign-off cost: vco, ilfd, loop, model and pump benches

The sign-off spends most of its CPU time in four benches: the transistor loop at three corners, the vco deck at three corners, the ilfd deck at three corners and 16 mismatch samples (and again at three corners for the stage-swap fault), and the model bench twice over. The first round covered the first three, of which only the ilfd deck was changed, and the second round (at the end) the model, vco and pump benches. Every run of the first round is a schematic run of `signoff sim signoff/sampling_clock.toml BENCH --corner C` on a machine shared with other runs (load 7 to 15 on 8 cores), with its folder under `build/cost/`.

CPU time on this machine grows with its load. A whole loop bench at tt printed 29.9 ngspice minutes here at load 7 to 8 and 7.8 on the machine whose sign-off printed 83.4 CPU-minutes, a ratio of 3.83. Our own runs met loads of up to 15, so each cut below is also given as simulated time or time points, which do not depend on the load, and the solvers were compared side by side.

## Where the time went

ngspice's `rusage` on the old decks at tt (`exp/ilfd_full_rus`, `exp/vco_save`) gives the split below. Almost all of a step is device evaluation, about 3.3 to 3.9 Newton iterations a time point.

| run | simulated | time points | share of the bench |
|---|---|---|---|
| vco band sweep, 24 slots | 2.21 us | 170 k | 48 % |
| vco lock run, start-up and four holds | 2.40 us | 185 k | 52 % |
| ilfd free-running ring, 16 codes at 15 ps | 16 x 24 ns | 29 k | 38 % |
| ilfd VCO drive at 7 ps | 96 ns | 14 k | 18 % |
| ilfd lock search on sines | 8 runs | 32 k | 44 % |

A mismatch sample of the ilfd deck runs 4 or 5 ring codes and the VCO drive, so the drive is more than half of it.

## Changes

**Sparse solver.** The ilfd deck set no solver, so it ran on Sparse 1.3, and it now uses `.options klu`. Run side by side, its ring and drive transients took 31.9 CPU-seconds with KLU against 36.9 (`exp/i_klu3`, `exp/i_base3`), with the same time points and iteration counts. On the vco circuit the first 300 ns of the sweep took 62.0 against 63.9 (`exp/v_klu`, `exp/v_base`). The deck has no `.noise` analysis.

**vco deck.** Unchanged, after the attempts below were refused at ss.

- The first hold of the lock run ended at the first of a series of pauses where its two last 40-cycle windows agreed within 20 kHz and the start-up had come within 0.2 % at least 100 ns earlier, and at the latest 1.6 us after `vco_en`, with the `vctrl` and supply steps drawn at the pause. The offset pickup took out the drift of the 40 ns before its first window, carried on.
- The first sweep slot was 150 ns instead of 300 ns, and the slots after a level change or a flip of bit 2 were 100 ns instead of 130 ns. Band slots stayed at 70 ns, so the sweep was 1.91 us long.
- The deck saved only the tank, the three offsets and the `vctrl` source current, and used KLU.

Cut from the old tt run, the shorter slots moved no slot reading by more than 0.126 MHz, and the largest difference between the last two windows of a slot stayed at 0.167 MHz against the 0.3 MHz tolerance. At 90 ns it rose to 0.240 MHz, and shorter band slots reached 0.274 MHz. Holds of 175 ns after the step moved the hold readings by up to 8.6 kHz and the pushing by 2.3 %, so the holds kept 250 ns.

With the first pause 0.6 us after `vco_en` (`new2_vco_tt`, `new_vco_ss`, `new_vco_ff`) the pause was taken at every corner and the lock run was 1.40 us long. At tt and ff every figure was printed (table below). At ss the charge on `vctrl` still moved by 2.017 % of the step between its last two windows, over the 2 % tolerance, so the lock figures were refused. A first pause at 1.0 us (`new3_vco_ss`) read 2.032 %, so the step time is not the cause. The old lock run with the new slots, saved vectors and KLU (`cand_vco_ss`) read 2.032 % as well, so the refusal comes from one of those three, which were not separated. The old deck passed this check at ss in the clean-clone sign-off run, so its margin there is small. Without the pickup correction the 0.6 us step read 1.02 % at tt against 0.95 %, because the offsets still drifted by 0.12 % of the step over the 60 ns between the offset windows.

**ilfd deck.**

- Each free-running code runs at 50 steps a cycle of a bound on its frequency: the slowest measured code above it, or a measured code below it raised by 12 % a code. The ladder's steps are 5 to 10 %. A code without a bound, or one measured faster than its bound, runs at 15 ps. At 50 steps a cycle, codes 0, 8 and 15 read 348.189, 651.560 and 966.931 MHz against 348.068, 651.702 and 966.993 MHz at 15 ps, with 819, 1145 and 1485 time points against 1717, 1825 and 1892 (`exp/ringstep`).
- The VCO drive is judged from 40 to 76 ns instead of 60 to 96 ns, still 25 output cycles. The ring is locked and the quiet rail settled by then (table below, `exp/drive_{tt,ss,ff}`, one 96 ns run each cut into windows).

| window | tt quad, deg | tt duty, % | ss quad | ss duty | ff quad | ff duty |
|---|---|---|---|---|---|---|
| 30 to 66 ns | 0.0362 | 0.1677 | 0.0680 | 0.5985 | 0.0255 | 0.9583 |
| 40 to 76 ns | 0.0360 | 0.1672 | 0.0654 | 0.5961 | 0.0251 | 0.9580 |
| 60 to 96 ns | 0.0359 | 0.1670 | 0.0656 | 0.5958 | 0.0251 | 0.9574 |

The VCO itself is still drifting at 40 ns, by 0.07 % in frequency and 0.5 % in swing against the later window. These readings (`vco_ghz`, `vco_swing_v`, `vco_common_v`) are printed but judge no row, and the swing drifts by under 1 % within the window, as before.

The lock search on sines is unchanged. Its settle of 20 output cycles and its two 8-cycle windows decide each bisection step, and a shorter settle could turn a step near the edge of the lock range.

**Loop bench.** Unchanged. A start of 225 ns before `loop_en` instead of 360 ns (`new_loop_tt`, tt) removed 135 ns of the 2.58 us run and kept every transistor figure, but `model_error_pct` rose from 5.87 to 12.57 %, so the start stays at 360 ns (see the end of this note).

## Results

Schematic runs, before (`before_*`, the decks of the previous commit) and after (`new*_*`). Figures of the vco deck:

| figure | tt before | tt, 0.6 us pause | ss before | ss, 0.6 us pause | ff before | ff, 0.6 us pause |
|---|---|---|---|---|---|---|
| `f_low_ghz` | 1.279242 | 1.279241 | 1.221 | 1.221283 | 1.341 | 1.34068 |
| `f_high_ghz` | 1.567915 | 1.567859 | 1.509 | 1.508798 | 1.630 | 1.62996 |
| `overlap_mhz` | 28.011 | 28.006 | 22.3 | 22.272 | 34.2 | 34.212 |
| `lock_band` | 2 | 2 | 1 | refused | 4 | 4 |
| `lock_vctrl_v` | 0.75418 | 0.75409 | 0.999 | refused | 0.801 | 0.80088 |
| `kvco_mhz_per_v` | 74.43 | 74.06 | 82.6 | refused | 76.8 | 76.37 |
| `vctrl_cap_pf` | 2.921 | 2.905 | 2.30 | refused | 2.83 | 2.854 |
| `offset_pickup_pct` | 0.951 | 0.957 | 0.83 | refused | 0.67 | 0.661 |
| `pushing_mhz_per_v` | -6.898 | -6.909 | -16.8 | refused | -7.1 | -7.115 |
| `start_us` | 0.2327 | 0.2323 | 0.240 | refused | 0.249 | 0.2394 |

The ss and ff columns before are those of the clean-clone sign-off run of the previous main, to the digits it printed. `kvco_mhz_per_v` and `vctrl_cap_pf` moved by 0.5 % at tt because the VCO still drifts by about 20 kHz in the 250 ns after a step 0.6 us after `vco_en`. `start_us` at ff moved by 9.6 ns, about one 10-cycle window.

Figures of the ilfd deck at tt (`before_ilfd_tt`, `new_ilfd_tt`):

| figure | before | after |
|---|---|---|
| `ring_mhz_c0` to `ring_mhz_c15` | 348.068 to 966.993 | 348.068 to 966.993, each within 0.054 % |
| `trim_step_min_mhz` | 30.627 | 30.618 |
| `trim_code` | 10 | 10 |
| `vco_ghz` | 1.45654 | 1.45732 |
| `vco_swing_v` | 0.5777 | 0.5802 |
| `vco_common_v` | 0.6271 | 0.6251 |
| `vco_locked` | 1 | 1 |
| `lock_low_below_ghz` | 0.4 | 0.4 |
| `lock_high_ghz` | 3.1975 | 3.1975 |
| `quad_error_deg` | 0.0359 | 0.0360 |
| `duty_error_pct` | 0.167 | 0.1672 |

At ss (`new_ilfd_ss`) the new deck reads the ring from 289.631 to 829.417 MHz, `trim_step_min_mhz` 24.503, `trim_code` 12, `vco_locked` 1, `lock_high_ghz` 2.6425, `quad_error_deg` 0.0654 and `duty_error_pct` 0.5961, against 290 to 829 MHz, 24.5, 12, 2.64, 0.066 and 0.60 in the clean-clone sign-off run of the previous main. At ff (`new_ilfd_ff`) it reads 426.32 to 1135.0 MHz, 36.547, 7, 1, 3.66, 0.0255 and 0.958, against 426 to 1135 MHz, 36.5, 7, 3.66, 0.025 and 0.96.

The 16 mismatch samples (`before_ilfd_samples`, `new_ilfd_samples`) keep their trim codes and their codes tried. Every ring frequency moves by under 0.035 %, `vco_ghz` rises by 0.05 to 0.07 %, `vco_swing_v` by 0.24 to 0.47 % and `vco_common_v` moves by -0.39 to +0.08 %, and `vco_locked` stays 1.

| sample | trim code | `quad_error_deg` before | after | `duty_error_pct` before | after |
|---|---|---|---|---|---|
| 1 | 8 | 1.0778 | 1.0784 | 0.3787 | 0.3785 |
| 2 | 9 | 0.7762 | 0.7769 | 0.2531 | 0.2537 |
| 3 | 9 | 1.6628 | 1.6628 | 0.5478 | 0.5470 |
| 4 | 8 | 1.2145 | 1.2139 | 0.3924 | 0.3926 |
| 5 | 9 | 0.9017 | 0.9002 | 0.2412 | 0.2411 |
| 6 | 11 | 0.7432 | 0.7454 | 0.2805 | 0.2811 |
| 7 | 11 | 1.0665 | 1.0677 | 0.5704 | 0.5709 |
| 8 | 12 | 0.7669 | 0.7669 | 0.4939 | 0.4943 |
| 9 | 9 | 0.7409 | 0.7414 | 0.4217 | 0.4218 |
| 10 | 6 | 1.2713 | 1.2713 | 0.3329 | 0.3333 |
| 11 | 9 | 0.4701 | 0.4705 | 0.2368 | 0.2366 |
| 12 | 9 | 1.3440 | 1.3465 | 0.3983 | 0.3982 |
| 13 | 10 | 0.3734 | 0.3778 | 0.2100 | 0.2103 |
| 14 | 7 | 0.2193 | 0.2172 | 0.2495 | 0.2496 |
| 15 | 9 | 0.6864 | 0.6864 | 0.1887 | 0.1885 |
| 16 | 9 | 1.8157 | 1.8174 | 0.2001 | 0.2011 |

The deck of the `new_ilfd_samples` run printed one ngspice error in each run, a division by zero in the condition that picks the first code's step while no code had a bound yet. The step stayed at 15 ps as intended, so the run's figures are those of the corrected deck, but the error voided the runs and the post script did not run. The spacing and duty figures above were read from each sample's `ilfd_wave.txt` with `benches/ilfd_post.py`. The corrected deck gave the tt figures above without an error.

With the stage-swap fault applied (`fault_ilfd_tt`, tt), the new deck reads `quad_error_deg` = 110.98 and `vco_locked` = 0, so `quadrature_corners` still fails.

CPU time, in CPU-minutes of the whole bench as `/usr/bin/time` or the bench reports it, with the load on this machine when it ran:

| run | before | after | load |
|---|---|---|---|
| vco, tt | 12.0 (`before_vco_tt`) | 9.3 with the 0.6 us pause (`new2_vco_tt`) | 8, then 10 to 12 |
| vco, ss | | 10.2 with the 0.6 us pause (`new_vco_ss`), 10.8 with 1.0 us (`new3_vco_ss`) | 12 to 15 |
| vco, ff | | 10.6 with the 0.6 us pause (`new_vco_ff`) | 12 to 15 |
| ilfd, tt | 4.9 (`before_ilfd_tt`) | 5.8 (`new_ilfd_tt`) | 8, then 12 to 15 |
| ilfd, ss | | 4.8 (`new_ilfd_ss`) | 12 |
| ilfd, ff | | 6.1 (`new_ilfd_ff`) | 12 to 15 |
| ilfd, tt and 16 samples | 33.8 (`before_ilfd_samples`) | 26.5 (`new_ilfd_samples`) | 8 to 10, then 10 to 15 |
| ilfd, tt, stage-swap fault | | 3.0 (`fault_ilfd_tt`) | 12 |
| loop, tt | 33.4 ngspice and 3.6 model fit (`before_loop_tt`) | 225 ns start: 58 minutes of wall time, model fit 4.0 (`new_loop_tt`) | 9, then 12 to 15 |

Most after runs met a heavier load than the before runs, and the ilfd corner at tt read more CPU time after the change than before. The estimate below therefore scales each bench by its time points and the solver's side-by-side gain, and converts to the machine that printed 83.4 with the loop ratio of 3.83.

| bench | time points before | after | per corner or sample at 83.4, before | after | budget |
|---|---|---|---|---|---|
| vco | 355 k | 355 k | 3.1 | 3.1 | 1.5 |
| ilfd corner | 74 k | 59 k | 1.3 | 0.9 | 1.2 |
| ilfd sample | 21 k | 16 k | 0.47 | 0.32 | 0.3 |
| loop | | | 8.5 | 8.5 | 7 |

The before figures at 83.4 are our own before runs divided by 3.83, and the after time points are counted from the new run lengths and steps. Over the whole sign-off, with the ilfd corners counted again for the stage-swap fault, this removes about 2.4 CPU-minutes from the ilfd corners and 2.4 from the samples, so the 83.4 CPU-minutes become about 78.6. That is above the 60 CPU-minutes the sign-off must stay under. The loop (25.5 over three corners), the vco deck (9.3) and the model bench with its fault rerun (about 21) are the larger parts left. The vco deck with the 0.6 us pause would have read about 2.2 a corner at 83.4.

## Still open

The loop bench is the largest item left, at 7.8 ngspice minutes a corner on the machine that printed 83.4, and it was not shortened. The attempt:

| start before `loop_en` | run | `lock_phase_ps` | `lock_drift_ps` | `model_error_pct` | `clk_quad_error_deg` | `clk_duty_error_pct` | `power_mw` |
|---|---|---|---|---|---|---|---|
| 360 ns | `before_loop_tt` | 23.83 | 1.554 | 5.87 | 0.0876 | 0.138 | 14.01 |
| 225 ns | `new_loop_tt` | 23.84 | 1.559 | 12.57 | 0.0873 | 0.139 | 14.01 |

The transistor figures hold, and the aligned feedback edge moves from 369.3 to 237.4 ns. The step fit takes the VCO as settled when the pump comes on, and at 237 ns after `vco_en` the VCO is still in its start-up drift, which the fitted model does not carry. The model comparison of the 225 ns run was finished outside sign-off (`offline_loop_tt`), because the bench hit its 60-minute time-out on this loaded machine after ngspice had ended. The start needs a fit that models the VCO's start, or a loop whose VCO has settled by then, before it can be cut.

The model bench was not changed in this first round. Its supply and noise runs are shortened as far as `model-bench-time.md` records, and its block runs are covered by the second round below.

## Second round: model, vco and pump benches

The clean-clone sign-off run of 8a5e627 printed 332.3 CPU-minutes. In it the vco bench took 46.3 CPU-minutes over three corners, the model bench 39.4, the filter-resistor fault (the model bench again at three corners) 34.1 and the pump bench 24.4. The loop bench's step fit (`blocks.fit_step`) reruns four of the model's block runs. Every run named below is a schematic run of `signoff sim signoff/sampling_clock.toml BENCH --corner C --out build/cost2/NAME`. The `before_*` runs used the decks of 9aeffa0. The machine was shared with two or three other sign-off runs (load 4 to 10), so each cut is given in time points and, where the time points do not change, as CPU seconds of the old and new deck run side by side (`build/cost2/exp/sbs`).

### Where the time goes

The `exp/rus` runs are the decks of `before_model_tt` rerun outside sign-off with `rusage`. Every deck that holds the VCO, its bias and the ILFD spends about 1 ms of CPU on a Newton iteration and takes 3.4 to 4 iterations a time point. Device evaluation is 70 % of it (`exp/rus/vco_preset`: 44338 iterations, 12979 time points, 44.8 s, of which 31.4 s load the matrix). The preset run rejected no time point and the ring run 16 % of them (`exp/rus/ring`). The cost of each run therefore follows its time points and its device count.

Model bench block runs at tt (`before_model_tt`, 11.6 CPU-minutes for the whole bench):

| run | simulated | time points | CPU s |
|---|---|---|---|
| `pump` (op, ac, six transients) | 6 x 53 ns | 4.8 k | 31.1 |
| `ring` (six codes) | 6 x 16 to 34 ns | 4.8 k kept, 7.5 k with rejected | 42.9 |
| `lock_1440` and four lock-range steps | 5 x 31 to 78 ns | 19.0 k | 58.8 |
| `vco_sweep` | 624 ns | 45.1 k | 97.5 |
| `vco_preset` | 180 ns | 13.0 k | 49.3 |
| `vco_lock` | 500 ns | 36.1 k | 55.2 |
| `vco_start` | 320 ns | 23.1 k | 38.0 |

The supply runs (56 k time points at every corner) and the noise runs at tt (77 k) take the rest. The vco bench runs 170 k time points in its sweep and 185 k in its lock run (685 CPU s at tt, `before_vco_tt`). The pump bench at tt (`before_pump_tt`, 5.4 CPU-minutes) spends 199 s in its balanced ripple run, 80 s in its loaded gain run, 23 s in its held tuning run and 23 s in its transfer runs.

### Model bench: attempts not taken

Each was judged from the waveforms of the `before_model_*` runs, and none was simulated as a new deck.

- **One start-up for `vco_lock` and `vco_start`.** The start run raises `vco_en` at 5 ns with `vctrl` held at the lock point and ends at 320 ns. There its frequency still moves by -1.04e-4, -1.03e-4 and -1.22e-4 between the last two 10 ns windows at tt, ss and ff, and it lies 6.3e-4 to 7.0e-4 above the frequency that the lock run settles to. The move falls by about 0.84 a window, so it would pass the lock run's own 5e-5 test near 370 ns. The VCO would then still drift by about 0.7 MHz over the 100 ns in which the gain and the lag are fitted, half of the 1.4 MHz that the 20 mV step moves it. The lock run now moves by less than 1e-6 a window before its step, which the start run would reach near 0.6 us, and a joined run stepped there would be as long as the two runs now (820 ns). The lock run starts from an operating point with the bias already on and settles within 1e-6 a window by 180 ns, which is why it is the shorter of the two.
- **A shorter settle before the lock run's step (250 ns).** The frequency has settled by 180 ns, but the charge on `vctrl` has not. Averaged over each VCO cycle at tt it peaks at 96.91 fC at 170 ns and then falls by about 0.025 fC/ns. The capacitance takes out a straight leak fitted over the 90 ns before the step and carries it 100 ns on. With the step at 190 ns the fit would see a rise of about 0.044 fC/ns where the charge falls, an error near 6 fC against the 58 fC of the step, or 10 % of `vctrl_cap_pf`.
- **A shorter preset run (180 to 150 ns).** At 150 ns the frequency moves 3.6e-5, 5.55e-5 and 1.5e-5 between the last two windows at tt, ss and ff. The run's own limit is 5e-5, so ss would fail.
- **Shorter sweep slots.** They were cut in `model-bench-time.md`. Cutting the first slot by 4 ns moves its reading by 117 ppm at tt, and the band slots hold their two 10 ns windows in 24 ns.

### Model bench: change

The pump, PFD and filter run now uses KLU. It runs an operating point, an ac sweep and six transients, and no noise analysis. Side by side at tt (`exp/sbs/bpump_old`, `bpump_new`) it took 22.3 CPU s against 23.3, with 5030 time points in both, 17670 iterations against 17671, and every echoed value the same to the six digits printed. This is the only change to the model bench. The figures of the whole bench are the same to every printed digit at all three corners:

| figure | tt | ss | ff |
|---|---|---|---|
| `bandwidth_mhz` | 1.276 | 1.176 | 1.209 |
| `phase_margin_deg` | 54.48 | 57.68 | 54.14 |
| `bandwidth_lock_mhz` | 1.276 | 1.466 | 1.297 |
| `phase_margin_lock_deg` | 55.84 | 57.94 | 54.38 |
| `bandwidth_low_gain_mhz` | 1.276 | 1.176 | 1.209 |
| `bandwidth_high_gain_mhz` | 1.561 | 1.501 | 1.616 |
| `kvco_margin_mhz_per_v` | 88.85 | 85.63 | 64.01 |
| `lock_range_low_v` | 0.6875 | 0.657 | 0.7047 |
| `lock_range_high_v` | 1.097 | 1.146 | 1.062 |
| `varactor_pole_mhz` | 5.998 | 4.547 | 7.912 |
| `varactor_zero_mhz` | 7.108 | 5.043 | 9.561 |
| `vco_fast_ratio` | 0.8438 | 0.9015 | 0.8275 |
| `vco_lag_ns` | 26.54 | 35.01 | 20.12 |
| `vctrl_cap_fast_ratio` | 0.8484 | 0.8755 | 0.8422 |
| `icp_r_relative` | 1.022 | 1.014 | 1.02 |
| `c2_pf` | 3.696 | 3.252 | 3.247 |
| `vctrl_cap_pf` | 3.032 | 2.427 | 2.92 |
| `r_kohm` | 7.504 | 8.652 | 6.351 |
| `kvco_mhz_per_v` | 70.69 | 83.42 | 69.41 |
| `vctrl_lock_v` | 0.724 | 0.993 | 0.7545 |
| `lock_time_us` | 36.44 | 35.89 | 35.98 |
| `lock_time_best_us` | 34.07 | 34.16 | 34.02 |
| `locked_us` | 39.11 | 39.11 | 39.11 |
| `supply_dj_pp_ps` | 4.231 | 7.964 | 3.216 |
| `supply_dj_vco_pp_ps` | 2.664 | 5.943 | 1.871 |
| `supply_dj_edge_pp_ps` | 1.567 | 2.021 | 1.345 |
| `jitter_rms_ps` (estimate) | 0.8305 | | |

The runs kept the same time points at tt and ss (279250 at tt with the noise runs, 201403 at ss). At ff the third pump transient took 836 time points instead of 840, which moved the DN current at 1.2 V by 0.027 %, that level's reset overlap by 0.8 ps (0.26 %) and the mean overlap by 0.04 %, and no printed figure. The bench printed 11.55, 8.70 and 9.75 CPU-minutes before and 12.97, 9.61 and 10.85 after at tt, ss and ff, so the load moved its CPU time by more than the change.

With the filter-resistor fault applied to a copy of this branch (`fault_copy`, `make netlists` there), the model bench at ss (`fault_model_ss`) read R = 1.926 kohm and printed `phase_margin_deg` = 21.66 and `bandwidth_mhz` = 0.5928, so `phase_margin` still fails.

### vco bench: changes

- **Saved vectors.** Each of the two transients keeps only the vectors that its measurements read (the tank, the three offsets and the `vctrl` source's current), where before it kept every node and branch. The first 500 ns of the sweep, run side by side at tt (`exp/sbs/vco_old`, `vco_new`), took 82.7 CPU s against 95.3 (-13 %), with 38512 time points and 130596 iterations in both, and peak memory fell from 258 to 102 MB. The whole bench with this change alone (`save_vco_tt`, `save_vco_ss`, `save_vco_ff`) printed every figure the same to every digit as `before_vco_*`. Its CPU times (763, 750 and 787 s against 685, 704 and 716 s) came from a heavier load.
- **Sweep slots.** The first slot is 150 ns instead of 300 ns, and the slots after a level change or a flip of bit 2 are 100 ns instead of 130 ns. The band slots keep 70 ns. The sweep is 1.91 us instead of 2.21 us, 147 k time points instead of 170 k, and the bench 332 k instead of 355 k (-6.5 %).
- The deck now prints the largest difference between the last two windows of any sweep slot, and the charge check's move between its last windows, on every run, so that the margin to the 0.3 MHz and 2 % tolerances can be read.

The previous round refused these slots together with KLU and saved vectors, because the lock run at ss read 2.032 % against the 2 % tolerance on the charge. Saved vectors do not change the solution (above). With the slots and saved vectors and without KLU the lock run at ss reads 1.737 %, against 1.754 % with the old slots, so KLU was what moved it over the tolerance. The vco deck still runs on Sparse 1.3.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `f_low_ghz` | 1.279242 | 1.279241 | 1.221285 | 1.221283 | 1.34068 | 1.340677 |
| `f_high_ghz` | 1.567915 | 1.567859 | 1.508838 | 1.508797 | 1.630004 | 1.629961 |
| `overlap_mhz` | 28.0113 | 28.00639 | 22.26603 | 22.27087 | 34.2106 | 34.2119 |
| `lock_band` | 2 | 2 | 1 | 1 | 4 | 4 |
| `lock_vctrl_v` | 0.75418 | 0.75417 | 0.99898 | 0.99898 | 0.80092 | 0.80096 |
| `kvco_mhz_per_v` | 74.43 | 74.476 | 82.567 | 82.579 | 76.766 | 76.632 |
| `vctrl_cap_pf` | 2.9206 | 2.9301 | 2.2997 | 2.3059 | 2.8342 | 2.8412 |
| `offset_pickup_pct` | 0.9512 | 0.9504 | 0.8346 | 0.8352 | 0.6702 | 0.6702 |
| `pushing_mhz_per_v` | -6.8983 | -6.8831 | -16.78 | -16.781 | -7.1161 | -7.1151 |
| `start_us` | 0.2326963 | 0.2324979 | 0.2399033 | 0.2399345 | 0.2493647 | 0.2496996 |
| sweep windows, largest difference, MHz (0.3 at most) | | 0.166 | | 0.175 | | 0.137 |
| charge on `vctrl`, move between the last windows, % of the step (2 at most; before from `save_vco_*`) | 1.170 | 1.313 | 1.754 | 1.737 | 1.557 | 1.536 |
| time points, sweep and lock run | 170 k, 185 k | 147 k, 185 k | 170 k, 185 k | 147 k, 185 k | 170 k, 185 k | 147 k, 185 k |
| CPU s of the bench, under the load of the day | 685 | 665 | 704 | 674 | 716 | 649 |

### pump bench: changes

The held tuning run keeps only the tank's two nodes, and the transfer runs keep only the held source's current and `dn` and use KLU. Side by side at tt the held tuning run took 42.5 CPU s against 43.0 (`exp/sbs/pvco_*`, the same four frequencies to six digits), and the transfer runs 31.0 against 38.9 (`exp/sbs/ptr_*`, the same three charges to six digits). Saved vectors alone gave 33.6. The ripple and gain runs already kept only what they read and used KLU, and their lengths are set by the settling that `pump-balanced-run.md` records, so they were not changed.

`after_pump_tt`, `after_pump_ss` and `after_pump_ff` printed every figure the same, to every printed digit, as the `before_pump_*` runs:

| figure | tt | ss | ff |
|---|---|---|---|
| `lock_vctrl_v` | 0.7092 | 0.9755 | 0.7524 |
| `icp_up_ua` | 512.5 | 443.1 | 602.4 |
| `icp_dn_ua` | 511 | 441.2 | 601.8 |
| `mismatch_pct` | 0.2965 | 0.424 | 0.1095 |
| `overlap_charge_fc` | -22.51 | -16.3 | -21.06 |
| `transfer_offset_ps` | 43.92 | 36.78 | 34.96 |
| `search_0_charge_fc` | 3.32 | 0.6351 | -0.6975 |
| `search_1_charge_fc` | -2.935 | -2.91 | -1.948 |
| `static_offset_ps` | 43.17 | 41.91 | 39.35 |
| `vco_ghz` | 1.439 | 1.44 | 1.44 |
| `vctrl_drift_uv_per_cycle` | -1.741 | -0.5 | 6.954 |
| `c1_drift_uv_per_cycle` | -0.3997 | 0.6942 | 1.938 |
| `kvco_mhz_per_v` | 76 | 85.67 | 80.71 |
| `kvco_settle_pct` | 0.03996 | 0.2581 | -0.05039 |
| `loaded_lock_vctrl_v` | 0.7234 | 0.9758 | 0.7586 |
| `ripple_uv` | 18.86 | 40.93 | 27.48 |
| `spur_settle_db` | -0.07302 | -0.03338 | -0.002954 |
| `spur_dbc` | -95.88 | -88.16 | -92.16 |

The whole bench printed 5.42, 5.51 and 6.79 CPU-minutes before and 6.16, 6.43 and 6.29 after at tt, ss and ff, under loads that differed by more than the change.

### Result of this round

The whole vco deck, old and new run side by side at tt (`exp/pair/old`, `exp/pair/new`), took 691 CPU s against 775 (-10.8 %), and its peak memory fell from 1.53 GB to 110 MB. From the per-bench times of the clean-clone run, this round removes about 5.0 CPU-minutes from the vco bench (46.3 to about 41.3), about 0.4 from the pump bench and about 0.1 each from the model bench and its fault rerun, so about 5.6 of the 332.3 (an estimate). The bar of about 230 is still far off.

The VCO runs of the model bench examined above are as long as their own settling tests allow, and every deck pays about 1 ms an iteration for its devices. A larger cut needs one of these:

- The vco lock run waits 1.6 us after `vco_en` before its first hold, so that a start-up beyond the 1.4 us limit still reads as a number. The first round's adaptive first hold (about 0.6 us at every corner) was refused only at ss, and this round shows that KLU and not the slots moved that corner's charge check over the tolerance. The same hold without KLU would take about 1.0 us (77 k time points, 23 %) out of the bench.
- The model's fit runs the sweep, the preset reading, the lock run and the start run one after another, because each needs the last one's result. Sharing a start-up between them needs the lock point worked out inside the ngspice run.

## Third round: a shorter first hold in the vco lock run

The vco lock run holds `vctrl` 25 mV below the lock estimate for 1.6 us after `vco_en` before its first step, and then runs three holds of 250 ns. The lock run is 2.40 us and about 185 k time points, more than half of the bench. We tried the first round's adaptive first hold again on the current deck, on Sparse 1.3. The deck was not changed, because `offset_pickup_pct` moved by 1 to 2 % at every corner (below).

### Candidate

- The run pauses 0.8 us after `vco_en` and then every 0.2 us. It takes the first pause at which the last two 40-cycle windows agree within 20 kHz and the start-up came within 0.2 % at least 100 ns earlier, and at the latest 1.6 us, so that a start-up beyond the 1.4 us limit still reads as a number. The `vctrl` and supply steps are drawn at that pause and the run is resumed.
- The offset pickup subtracts the drift between the 40 ns before its first window and that window, carried on over the 60 ns to the window after the step.
- Every tolerance is the same as before (20 kHz on a hold, 0.3 MHz on a sweep slot, 2 % on the charge, the start-up within 100 ns of the step).

The first pause is 0.8 us and not 0.6 us because the VCO still drifts at 0.6 us. In the first round's tt waveform of the old deck (`exp/lock_save`), the frequency moves by -20.7, -5.2 and -2.5 kHz in the 250 ns after 0.6, 0.8 and 1.0 us, against the 3.7 MHz that the 50 mV step moves it. That is -0.56, -0.14 and -0.07 % of `kvco_mhz_per_v`. The charge on `vctrl` falls at a steady 3.5 fC per 100 ns from 0.7 us on, which the capacitance already takes out.

### Results

Schematic runs of `signoff sim signoff/sampling_clock.toml vco --corner C --out build/vco3/NAME -j 1`, with the deck of main (`before_tt`, `before_ss`, `before_ff`) and the candidate (`after_tt`, `after_ss`, `after_ff`). Every after run took its first pause at 0.8 us. A second ss run of the candidate (`after2_ss`) printed every figure the same to every digit.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `f_low_ghz` | 1.279627 | 1.279627 | 1.221609 | 1.221609 | 1.341124 | 1.341124 |
| `f_high_ghz` | 1.568563 | 1.568563 | 1.509423 | 1.509423 | 1.630737 | 1.630737 |
| `overlap_mhz` | 28.0263 | 28.0263 | 22.2815 | 22.2815 | 34.2383 | 34.2383 |
| `lock_band` | 2 | 2 | 1 | 1 | 4 | 4 |
| `lock_vctrl_v` | 0.74716 | 0.74711 | 0.99251 | 0.99229 | 0.79420 | 0.79415 |
| `kvco_mhz_per_v` | 73.621 | 73.518 (-0.14 %) | 82.983 | 82.818 (-0.20 %) | 75.680 | 75.618 (-0.08 %) |
| `vctrl_cap_pf` | 2.9326 | 2.9433 (+0.37 %) | 2.3413 | 2.3367 (-0.20 %) | 2.8805 | 2.8697 (-0.37 %) |
| `offset_pickup_pct` | 0.9558 | 0.9413 (-1.52 %) | 0.8428 | 0.8250 (-2.11 %) | 0.6754 | 0.6688 (-0.98 %) |
| `pushing_mhz_per_v` | -6.913 | -6.913 | -16.607 | -16.633 (+0.16 %) | -7.067 | -7.083 (+0.22 %) |
| `start_us` | 0.23283 | 0.23283 | 0.23161 | 0.23161 | 0.24393 | 0.24393 |
| sweep windows, largest difference, MHz (0.3 at most) | 0.172 | 0.172 | 0.177 | 0.177 | 0.140 | 0.140 |
| charge on `vctrl`, move between the last windows, % of the step (2 at most) | 1.047 | 1.129 | 1.851 | 1.689 | 1.505 | 1.437 |
| holds, largest difference between the last windows, kHz (20 at most) | 5.2 | 4.7 | 3.1 | 2.1 | 10.4 | 10.4 |
| start-up settled before the 100 ns mark, ns | 1267 | 467 | 1268 | 468 | 1256 | 456 |
| lock run, simulated | 2.40 us | 1.60 us | 2.40 us | 1.60 us | 2.40 us | 1.60 us |
| CPU s of the bench | 740 | 578 | 786 | 628 | 754 | 587 |

The hold differences are read from the `meas` lines of each `run.log`. The after lock run is about 123 k time points against 185 k, counted from its length at the 13 ps step that the old run shows, and the bench about 270 k against 332 k (-19 %). The CPU times are `/usr/bin/time` of the whole `signoff sim` at a load of 4 to 5, and fell by 20 to 22 %.

Every figure except `offset_pickup_pct` stayed within 0.4 %. The pickup moved by 1 to 2 %, which is more than its printed resolution. Its worst offset is `vvar2` at every corner. At the 0.8 us pause `vvar2` still drifts by 0.043 to 0.070 % of the step over the 60 ns between the windows, so without the correction the pickup reads 1.0064, 0.8946 and 0.7120 % at tt, ss and ff (5 to 6 % high). With the correction it reads below main, because the reading of main at 1.6 us also carries a drift of its own. The same candidate with the first pause held at 1.6 us (`corr16_tt`, `corr16_ss`, `corr16_ff`) reads 0.9492, 0.8281 and 0.6735 %, 0.69, 1.74 and 0.28 % below main, with `kvco_mhz_per_v` and `lock_vctrl_v` the same to every digit and every other figure within 0.15 %. Its charge check read 1.044, 1.863 and 1.501 %, so drawing the step at a pause moved the ss margin by 0.012 points. The 0.8 us pause reads 0.83, 0.37 and 0.70 % below the corrected 1.6 us readings, so a straight-line correction does not take out all of the drift at 0.8 us.

A shorter first hold therefore needs an offset pickup that does not depend on when the step is drawn, for example one that fits the decay of the offsets (about 0.37 us at tt in `exp/lock_save`) or reads them in a run of their own. The other figures and every check hold with a first pause at 0.8 us, and the lock run's time points fall by a third.

## Fourth round: every bench, and the faults on their shortest benches

The bar is now 120 yardsticks for the whole sign-off and 12 for any one bench run. Each bench was worked on apart,
and each lever has its own note with its before and after runs. The clean-clone run of dd1ebb4 (225 yardsticks) is
the before, and the clean-clone run of e0e1c05 the after (161 yardsticks, README "Sign-off cost").

| bench or fault | lever | kept | note | dd1ebb4, min | e0e1c05, min |
|---|---|---|---|---|---|
| fault `filter_resistor` | judged on the filter alone (`lpf` bench, `filter_zero`) instead of `phase_margin` | yes | `fault-filter-alone.md` | 13.7 | 0.02 |
| fault `ilfd_stage_swap` | judged on `ilfd_core` in `signoff/ilfd.toml`, with the new `ilfd_drawn_lock` row | yes | `ilfd-stage-swap-fault.md` | 5.6 | 1.1 |
| vco | step drawn at the first settled pause from 0.8 us, offsets' drift fitted as a decay | yes | `vco-lock-run-pause.md` | 35.3 | 29.8 |
| ilfd | VCO drive judged 32 to 56 ns with its own settling check; lock search tries 4.4 GHz last | yes | `ilfd-drive-window.md`, `ilfd-lock-search-order.md` | 36.8 | 31.2 |
| ilfd | a 14 ps drive step | no | `ilfd-drive-step.md` | | |
| model | lock range search from below, ring runs sized from the code before, rail run at 50 steps a cycle | yes | `model-bench-cost.md` | 15.1 | 14.7 |
| pump | held run stops at three levels where the fit has them, ripple judged from edge 19 and ended at its last judged edge | yes | `pump-held-levels.md`, `pump-judged-windows.md` | 14.9 | 12.7 |
| pump | earlier release of the second VCO in the gain run | no | `pump-gain-release.md` | | |
| flow | stage metrics and the final IR-drop analysis left out (stock settings) | yes | `flow-cost.md` | 6.5 (wall) | 5.9 (wall) |
| loop | filter held near the lock point before `loop_en`, run ended at its first settled check | yes | `loop-held-start.md`, `loop-settled-end.md` | 53.3 | 46.6 |

The minutes are the time spans of the run folders of each clean-clone run. The after run met a lighter load
(a 28.5-minute sign-off against 39.1), which lowers every bench's CPU time by some percent, so the side-by-side
figures in each note are the fair comparison: the vco bench -17.7 % at tt, an ilfd sample -17 %, the model bench
-5.3 % at tt, the pump's ripple run -15 %, the flow 2 to 3 %, and the loop's time points -7 % at tt.

Every row kept its figure within its spread, except where a note gives the reason: `model_agreement` fell at ss
(11.9 to 6.1 %) because the model no longer follows a slew, `vctrl_cap_pf` of the vco bench rose 1.7 % at ff and
`offset_pickup_pct` fell 0.9 to 2.5 % (the leak slope and the offsets' drift are read earlier), and the ilfd
samples' worst quadrature moved from 2.037 to 2.034 degrees at tt and from 2.425 to 2.427 at ss.

### The loop, three attempts

The loop bench holds its longest runs (15 to 17 yardsticks a corner). Ended on the phase-error rule alone
(`a_tt`, `a_ss` in `loop-settled-end.md`) it stopped 1.48 and 1.95 us after `loop_en`, 25 to 40 % fewer time
points, with every judged figure in place, but the locked spur on `vctrl` read -72.8 dBc against -86.7 at tt,
because the pump still delivers a net charge each cycle. Judged on the ripple's amplitude (`c_*`) the ff run
stopped in a dip. Judged on the 45 MHz phasor (`d_*`, kept) the runs end at 2.50, 2.79 and 2.01 us, and the ss
spur had not settled by 2.8 us. So the spur reading, which judges no row, sets the loop's cost. The next attempt
should read the locked spur in a bench of its own that starts balanced (the pump bench already balances the
loop at its lock point), so that the transistor loop can end on its phase-error rule.

### Still over the bar

The clean-clone run of c3f214b, with the same figures, cost 163 yardsticks (152.4 CPU-minutes, 56.2 s). At that
the sign-off is 43 over the bar, and the loop bench is 6 over the 12 a run may take. Besides the
loop above, the vco deck (10.9 yardsticks at ff) still spends half its time on a band sweep whose slots are
already at their settling tolerance, and each of the 32 ilfd samples simulates 4 or 5 free-running ring codes of
24 ns whose frequency still drifts at the end of the count (`ilfd-drive-window.md`). The model, vco and pump
benches each characterise the VCO at the lock point on their own, because benches share no results.
