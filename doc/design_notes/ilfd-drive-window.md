# ilfd bench: a VCO drive that checks its own settling

Every run of `benches/ilfd.sp`, corner or mismatch sample, drives the ring from the transistor VCO and writes the four outputs for the post script, which reads `quad_error_deg` and `duty_error_pct`. The drive ran to 76 ns and was judged from 40 to 76 ns, with nothing in the run to show that the outputs had settled. It now runs to 56 ns and is judged from 32 to 56 ns (17 output cycles), and it checks that window itself.

A sample run simulates the 4-step trim search (ring at four codes, 24 ns each, VCO off) and then the drive. Only the trim code and the drive's outputs feed a sample row. The lock search on sines and the full trim table already ran at the corners only, and no sample measured a code beyond its search in the runs below, so the drive was all that a sample could lose.

## Settling rule

Each output's rising and falling edges, interpolated between the two points around them, are summed as phasors over the two halves of the window, at the output frequency that clk0's own rises give in that half. Every output's halves are shifted by its nominal delay after clk0 and kept one cycle inside the window, so that all four sum the same cycles. The run is accepted when, between the halves, no spacing of neighbouring outputs moves by 0.02 degrees or more and no duty by 0.02 % or more. Otherwise it is made once more and judged from 40 to 76 ns, as before, and a second miss quits the run, so the rows fail for want of a figure. The deck prints `drive_start_ns`, `drive_spacing_drift_deg` and `drive_duty_drift_pct`.

The output frequency is taken per half because the VCO still drifts (1.455 to 1.449 GHz over 5 to 95 ns at tt in sample 1), and a fixed reference read that drift as a spacing of 0.13 to 0.17 degrees. A whole 1 ps point is 0.26 degrees, hence the interpolation. `tests/test_ilfd_drive.py` runs the drive section on ideal waves: settled outputs take the first window, a 2-degree step decaying over 10 ns takes the second, and a phase or duty that keeps moving gives no figures.

## Choice of window

Full drives to 96 ns of sample 1 at tt and ss (scratch runs `exp/d_s1_7p`, `exp/d_ss1_7p`, written from 0 ns), cut into 24 ns windows and read with `sampling_clock/waveform.py`:

| window, ns | tt quad, deg | tt duty, % | ss quad, deg | ss duty, % | ss spacing move between halves, deg |
|---|---|---|---|---|---|
| 24 to 48 | 2.0426 | 0.8175 | 2.4469 | 1.2063 | 0.0220 |
| 28 to 52 | 2.0351 | 0.8152 | 2.4323 | 1.1998 | 0.0146 |
| 32 to 56 | 2.0336 | 0.8135 | 2.4273 | 1.1958 | 0.0087 |
| 40 to 76 (before) | 2.0369 | 0.8118 | 2.4252 | 1.1917 | 0.0028 |
| 60 to 96 | 2.0378 | 0.8114 | 2.4324 | 1.1917 | 0.0049 |

The last column is read per cycle by the waveform module, so it differs a little from the deck's phasor reading. From 32 ns on, the quadrature moves by less than it does between the old window and a later one (0.0072 degrees at ss), because the VCO keeps drifting. The VCO's swing has grown by 8 ns.

## Results

Extracted ILFD, `signoff sim signoff/sampling_clock.toml ilfd --corner C --samples 16 --out build/cost3/NAME -j 1`. Before: `main_s16`, `main_ss16` and `main_ff` (deck of 8313bd8). After: `new_tt16`, `new_ss16` and `new_ff`. Every sample tried the same codes and kept its trim code, and every run was accepted on the first window. The run folders, and the scratch runs under `exp/`, are in `build/cost3/`.

| sample | codes tried | trim code | quad before, deg | quad after | duty before, % | duty after | spacing move, deg | duty move, % |
|---|---|---|---|---|---|---|---|---|
| tt 1 | 8, 12, 10, 9 | 9 | 2.0369 | 2.0336 | 0.8118 | 0.8135 | 0.0039 | 0.0043 |
| tt 2 | 8, 4, 6, 7 | 7 | 1.2295 | 1.2341 | 0.6310 | 0.6325 | 0.0038 | 0.0027 |
| tt 3 | 8, 4, 6, 7 | 6 | 0.8136 | 0.8067 | 0.6103 | 0.6105 | 0.0043 | 0.0037 |
| tt 4 | 8, 4, 6, 7 | 7 | 0.6046 | 0.6055 | 0.5640 | 0.5644 | 0.0045 | 0.0028 |
| tt 5 | 8, 4, 6, 7 | 8 | 1.3813 | 1.3798 | 0.7013 | 0.7020 | 0.0063 | 0.0036 |
| tt 6 | 8, 4, 6, 5 | 6 | 1.6627 | 1.6574 | 0.6206 | 0.6208 | 0.0058 | 0.0037 |
| tt 7 | 8, 4, 6, 7 | 6 | 1.2632 | 1.2603 | 0.5104 | 0.5113 | 0.0035 | 0.0027 |
| tt 8 | 8, 4, 6, 7 | 7 | 0.4124 | 0.4124 | 0.3935 | 0.3939 | 0.0041 | 0.0033 |
| tt 9 | 8, 4, 6, 7 | 6 | 1.0147 | 1.0137 | 0.6758 | 0.6768 | 0.0031 | 0.0097 |
| tt 10 | 8, 12, 10, 9 | 9 | 0.5930 | 0.5919 | 0.3667 | 0.3675 | 0.0031 | 0.0025 |
| tt 11 | 8, 4, 6, 7 | 7 | 1.6157 | 1.6131 | 0.5334 | 0.5341 | 0.0043 | 0.0029 |
| tt 12 | 8, 4, 6, 7 | 7 | 0.7257 | 0.7289 | 0.4417 | 0.4426 | 0.0022 | 0.0033 |
| tt 13 | 8, 4, 6, 5 | 6 | 0.2810 | 0.2815 | 0.4134 | 0.4148 | 0.0024 | 0.0037 |
| tt 14 | 8, 4, 6, 7 | 6 | 1.2736 | 1.2698 | 0.4878 | 0.4882 | 0.0031 | 0.0023 |
| tt 15 | 8, 4, 6, 7 | 7 | 0.8373 | 0.8335 | 0.4697 | 0.4705 | 0.0045 | 0.0029 |
| tt 16 | 8, 4, 6, 7 | 6 | 0.4651 | 0.4687 | 0.3904 | 0.3920 | 0.0045 | 0.0036 |
| ss 1 | 8, 12, 14, 13 | 13 | 2.4252 | 2.4273 | 1.1917 | 1.1958 | 0.0063 | 0.0066 |
| ss 2 | 8, 12, 10, 11 | 12 | 1.7020 | 1.7148 | 0.9394 | 0.9436 | 0.0104 | 0.0065 |
| ss 3 | 8, 12, 10, 11 | 11 | 0.8262 | 0.8173 | 0.8120 | 0.8132 | 0.0064 | 0.0070 |
| ss 4 | 8, 12, 10, 11 | 11 | 0.8200 | 0.8200 | 0.7631 | 0.7652 | 0.0070 | 0.0063 |
| ss 5 | 8, 12, 10, 11 | 12 | 1.7626 | 1.7604 | 1.0141 | 1.0167 | 0.0079 | 0.0067 |
| ss 6 | 8, 12, 10, 11 | 10 | 1.9642 | 1.9544 | 0.8575 | 0.8584 | 0.0092 | 0.0069 |
| ss 7 | 8, 12, 10, 11 | 11 | 1.6689 | 1.6662 | 0.7869 | 0.7903 | 0.0054 | 0.0052 |
| ss 8 | 8, 12, 10, 11 | 12 | 0.4270 | 0.4296 | 0.5910 | 0.5928 | 0.0096 | 0.0074 |
| ss 9 | 8, 12, 10, 11 | 11 | 1.3442 | 1.3413 | 0.9951 | 0.9973 | 0.0054 | 0.0069 |
| ss 10 | 8, 12, 14, 13 | 13 | 0.7591 | 0.7483 | 0.5764 | 0.5789 | 0.0061 | 0.0071 |
| ss 11 | 8, 12, 10, 11 | 11 | 2.0820 | 2.0863 | 0.7569 | 0.7600 | 0.0114 | 0.0067 |
| ss 12 | 8, 12, 10, 11 | 11 | 0.9560 | 0.9563 | 0.6483 | 0.6518 | 0.0055 | 0.0061 |
| ss 13 | 8, 12, 10, 11 | 11 | 0.3696 | 0.3692 | 0.6039 | 0.6086 | 0.0044 | 0.0067 |
| ss 14 | 8, 12, 10, 11 | 11 | 1.4845 | 1.4813 | 0.6903 | 0.6934 | 0.0032 | 0.0058 |
| ss 15 | 8, 12, 10, 11 | 12 | 1.0908 | 1.0901 | 0.6512 | 0.6537 | 0.0057 | 0.0064 |
| ss 16 | 8, 12, 10, 11 | 11 | 0.6697 | 0.6764 | 0.6271 | 0.6321 | 0.0109 | 0.0073 |

The worst quadrature reads 2.0336 degrees at tt and 2.4273 at ss (2.0369 and 2.4252 before), and the worst duty 0.8135 and 1.1958 % (0.8118 and 1.1917). The quadrature of a sample moves by -0.011 to +0.013 degrees and the duty by at most +0.005 %. Both move because the window is 8 to 20 ns earlier while the VCO is still drifting. The largest moves are up to twice the move of the old window against a later one (0.0072 degrees in ss sample 1), and a fortieth of the 0.57 degrees that the worst sample keeps to the limit.

Corners (the ring, trim and lock figures are the same to every printed digit):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `quad_error_deg` | 0.075 | 0.0733 | 0.1191 | 0.1268 | 0.0225 | 0.0225 |
| `duty_error_pct` | 0.3144 | 0.3157 | 0.4797 | 0.4841 | 0.5239 | 0.5242 |
| `vco_ghz` | 1.4485 | 1.4493 | 1.428 | 1.4287 | 1.4453 | 1.4461 |
| `vco_swing_v` | 0.57767 | 0.57989 | 0.54908 | 0.55075 | 0.57608 | 0.57712 |
| `vco_common_v` | 0.62715 | 0.62927 | 0.64298 | 0.64974 | 0.59691 | 0.59614 |
| `vco_locked` | 1 | 1 | 1 | 1 | 1 | 1 |
| `drive_spacing_drift_deg` | | 0.0017 | | 0.0060 | | 0.0025 |
| `drive_duty_drift_pct` | | 0.0029 | | 0.0063 | | 0.0010 |

The VCO figures judge no row. `vco_ghz` and `vco_swing_v` read 0.05 % and 0.2 to 0.4 % higher because the VCO is still slowing and its swing still shrinking. The tank's common mode rings at about 83 MHz (12 ns a period) around a slow drift, so its mean over the shorter window moves by up to 1 % at ss.

## Time

The drive is 56 ns instead of 76 ns at a 7 ps step, 8.0 k time points instead of 10.9 k. Sample 1 at tt (`exp/pair_main`, `exp/pair_new`, one after the other, load 4 to 5) took 17.2 k time points and 43.7 CPU s before, and 14.3 k and 36.3 CPU s after (-17 %). The ring search of a sample (6.3 k time points) is unchanged. Whole benches, `/usr/bin/time` of `signoff sim`:

| run | before | after | load |
|---|---|---|---|
| ss corner and 16 samples | 819 CPU s (`main_ss16`, load 8 to 10) | 697 CPU s (`new_ss16`, load 4 to 5) | the load fell between the two |
| tt corner and 16 samples | not timed (`main_s16`) | 750 CPU s (`new_tt16`) | 4 to 5 after |
| ff corner | 206 CPU s (`main_ff`) | 190 CPU s (`new_ff`) | 4 to 5 |

The tt corner run alone, with the lock search of `ilfd-lock-search-order.md` (`exp/prof_tt` at load 6 to 8, `exp/prof_new_tt` at load 4), took 69.5 k time points and 191 CPU s before and 63.0 k and 163 CPU s after: 22.5 k in the ring table both times, 10.9 k and 8.0 k in the drive, 36.1 k and 32.5 k in the lock search.

A sample still costs about 0.6 CPU-minutes here, against an aim of 0.35, and a corner about 2.7 against 2.5.

## Not changed

- The ring search's runs. The free-running ring slows through its whole 24 ns run (period 1.423 to 1.450 ns at code 8, sample 1 at tt, `exp/r_s1`), as the quiet rail settles under the ring's current, so any other count window moves every reading. Counting from 4 ns instead of 8 ns reads 0.17 % faster, and samples at tt read 715.6 to 720.5 MHz at codes whose order against 720 MHz decides the next code, so a shorter run could change the codes tried.
- The step of the drive (`ilfd-drive-step.md`).
