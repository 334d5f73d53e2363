# vco bench: the vctrl step at the first settled pause

The lock run of the vco bench used to hold `vctrl` 25 mV below the lock estimate for 1.6 us after `vco_en` before its step, so that a start-up beyond the 1.4 us limit of `vco_start` would still read as a number. The run was 2.40 us and 184660 time points, more than half of the bench. It now pauses 0.8 us after `vco_en` and every 0.2 us after that, and draws the step at the first pause where both of these hold:

- the two 40-cycle windows that end at the pause agree within 20 kHz (the tolerance of every hold)
- the start-up has been within 0.2 % of the frequency of those windows for at least 100 ns (the rule that `start_us` is read by)

The pause 1.6 us after `vco_en` always takes the step, so a slow start-up still gives a number and the checks after the run refuse it as before. The first hold's windows and every start-up window end before the pause, so the values judged at the pause are the ones that the run keeps. Each candidate edge of `vctrl` and of the supply is a corner of its PWL source from the start, and a pause only changes the values, because ngspice drops the breakpoints of a source altered during a run. The tolerances, hold lengths and windows are unchanged. Every run below took the step at 0.8 us, and the lock run was 123161 time points.

## Offset pickup

A step at 0.8 us reads `offset_pickup_pct` too high, because the offsets still settle from `vco_en` (about 0.37 us at tt) through the RC chain that feeds the followers in `bias`. Over the 60 ns between the window before the step and the window after it, that drift is 6 to 10 % of the pickup. The third round of `signoff-cost.md` took it out as a straight line and read 1 to 2 % below the old deck.

The pickup now fits the drift as a decay. Three 40 ns windows, 100 ns apart, end at the step. The ratio r of their two differences gives the decay over 100 ns, and the later difference is carried on over the 60 ns as r (1 - r^0.6) / (1 - r) of itself, which is 0.6 (a straight line) as r goes to one. A ratio at or above one is carried on as a straight line, and one at or below zero carries nothing. On a stand-in whose offsets decay by 10 mV after `vco_en` (`tests/cases/vco_stand_in.sp`), the corrected pickup is 1.0003 % against the 1 % built in, where the raw reading is 0.636 %.

To see whether the corrected reading still depends on when the step comes, a scratch variant of the new deck, in which every pause but the last is refused, was run (`cand16_*`), so that the step came at 1.6 us as in the old deck:

| run | step after `vco_en` | `offset_pickup_pct`, raw | corrected |
|---|---|---|---|
| `main_tt` (old deck) | 1.6 us | 0.8664 | |
| `cand16_tt` | 1.6 us | 0.8664 | 0.85924 |
| `cand_tt` | 0.8 us | 0.9164 | 0.85662 |
| `main_ss` (old deck) | 1.6 us | 0.7236 | |
| `cand16_ss` | 1.6 us | 0.7228 | 0.71219 |
| `cand_ss` | 0.8 us | 0.7736 | 0.70532 |

The corrected readings at 0.8 and 1.6 us agree within 0.3 % at tt and 1.0 % at ss, where the raw readings differ by 5.8 % and 7.0 %. At ss the fit does not hold at 0.8 us. The later difference of `vvar2` there is 1.14 times the earlier one, so the drift is carried on as a straight line, which takes out 0.068 % of the step where the reading at 1.6 us implies 0.061 %. The settling of the offsets is not a single decay that early at ss, since the chain that feeds the followers has three capacitors. Windows closer together, which would see a more local slope, were not tried.

The old deck's figure carries the drift that is left at 1.6 us, so the new figure reads lower than it by 1.1 % at tt, 2.5 % at ss and 0.9 % at ff. Of that, 0.3 % at tt and 1.0 % at ss come from the step at 0.8 us and the rest is the drift that the old figure kept.

## Results

Every run is `signoff sim signoff/sampling_clock.toml vco --corner C --out build/cost3/NAME`, with the ILFD from its extraction and the other blocks from their schematics. The `main_*` runs use the deck of 8313bd8, and `cand_*` the new one. The sweep is unchanged and printed the same to every digit.

| figure | tt main | tt new | ss main | ss new | ff main | ff new |
|---|---|---|---|---|---|---|
| `f_low_ghz` | 1.2731218 | 1.2731218 | 1.2158409 | 1.2158409 | 1.3338420 | 1.3338420 |
| `f_high_ghz` | 1.5571192 | 1.5571192 | 1.4989142 | 1.4989142 | 1.6182350 | 1.6182350 |
| `overlap_mhz` | 27.63403 | 27.63403 | 22.00098 | 22.00098 | 33.72561 | 33.72561 |
| `lock_band` | 2 | 2 | 1 | 1 | 4 | 4 |
| `lock_vctrl_v` | 0.858334 | 0.858243 | 1.106552 | 1.106250 | 0.900741 | 0.900667 |
| `kvco_mhz_per_v` | 83.760 | 83.636 (-0.15 %) | 72.678 | 72.492 (-0.26 %) | 85.970 | 85.878 (-0.11 %) |
| `vctrl_cap_pf` | 2.6821 | 2.6756 (-0.24 %) | 2.0606 | 2.0599 (-0.03 %) | 2.5411 | 2.5841 (+1.69 %) |
| `offset_pickup_pct` | 0.8664 | 0.8566 (-1.13 %) | 0.7236 | 0.7053 (-2.53 %) | 0.6078 | 0.6026 (-0.86 %) |
| `pushing_mhz_per_v` | -7.3539 | -7.3591 (+0.07 %) | -17.963 | -17.989 (+0.15 %) | -7.8507 | -7.8507 |
| `start_us` | 0.2430337 | 0.2430337 | 0.2430961 | 0.2430961 | 0.2492595 | 0.2492595 |
| sweep windows, largest difference, MHz (0.3 at most) | 0.164 | 0.164 | 0.174 | 0.174 | 0.134 | 0.134 |
| holds, largest difference between the last windows, kHz (20 at most) | 4.7 | 7.3 | 3.1 | 1.6 | 11.4 | 13.5 |
| charge on `vctrl`, move between the last windows, % of the step (2 at most) | 0.221 | 0.338 | 0.273 | 0.264 | 0.005 | 0.130 |
| time points, sweep and lock run | 147 k, 185 k | 147 k, 123 k | 147 k, 185 k | 147 k, 123 k | 147 k, 185 k | 147 k, 123 k |

The ff main run is `main_ff_x`. The hold differences are read from the `meas` lines of each `run.log`.

`kvco_mhz_per_v` and `lock_vctrl_v` move by up to 0.26 % and 0.03 %, because the VCO still drifts by a few kHz over a 250 ns hold that starts 0.8 us after `vco_en`. The step at 1.6 us drawn at a pause (`cand16_tt`) gives the old deck's `kvco_mhz_per_v` and `lock_vctrl_v` to every digit at tt, and moves `vctrl_cap_pf` by +0.04 % and `pushing_mhz_per_v` by -0.14 %. At ss (`cand16_ss`) it moves `kvco_mhz_per_v` by -0.03 % and `vctrl_cap_pf` by -0.04 %. That much is what the pause and the idle corners alone change.

`vctrl_cap_pf` moves by +1.7 % at ff. The four charge windows of the two ff runs show why. The charge on `vctrl` leaks at -3.28 fC per 60 ns before the step at 0.8 us and at -3.75 fC per 60 ns before the step at 1.6 us, and the capacitance carries that slope on over the 250 ns hold as a straight line. The raw charge step is the same in both runs (142.7 and 142.9 fC), so the difference is 2 fC of leak, 1.5 % of the step. At tt and ss the two slopes agree within 2 % and the figure moves by 0.24 % and 0.03 %. A leak that is still changing at 0.8 us is therefore what the ff figure carries, and a fit of that leak would need more windows before the step than the charge check has.

## First pause at 1.0 us, not kept

A scratch variant with the pauses from 1.0 us on (`cand10_ss`, `cand10_ff`) took the step at 1.0 us at both corners, with a lock run of 138546 time points, so the bench would be 286 k time points (-14 %) instead of 270 k. It moves the ff capacitance by about half as much:

| figure | ss main | ss, 0.8 us | ss, 1.0 us | ff main | ff, 0.8 us | ff, 1.0 us |
|---|---|---|---|---|---|---|
| `lock_vctrl_v` | 1.106552 | 1.106250 | 1.106401 | 0.900741 | 0.900667 | 0.900694 |
| `kvco_mhz_per_v` | 72.678 | 72.492 | 72.585 | 85.970 | 85.878 | 85.929 |
| `vctrl_cap_pf` | 2.0606 | 2.0599 | 2.0671 | 2.5411 | 2.5841 | 2.5669 |
| `offset_pickup_pct` | 0.7236 | 0.7053 | 0.7092 | 0.6078 | 0.6026 | 0.6044 |
| `pushing_mhz_per_v` | -17.963 | -17.989 | -17.973 | -7.8507 | -7.8507 | -7.8559 |
| charge move, % of the step | 0.273 | 0.264 | 0.355 | 0.005 | 0.130 | 0.048 |

The deck keeps the first pause at 0.8 us. The ff capacitance still moves by +1.0 % at 1.0 us, so the later pause does not remove the cause, which is the leak's slope taken before the step.

## Cost

The bench is 270 k time points instead of 332 k (-18.5 %). Side by side at tt on this machine, at a load of 2 to 3 on 8 cores (`pair_main_tt`, `pair_cand_tt`), the bench took 598 CPU-seconds with the old deck and 492 with the new one (-17.7 %), that is 11.3 and 9.3 yardsticks at the 52.9 s of the yardstick on this machine when idle. The other runs printed 484 s (`cand_ss`, load 5 to 9) and 594 s (`main_ss`, load 9 to 11), and 521 s (`cand_ff`, load 9 to 11).

## Not taken

- **Shorter sweep slots.** At tt the level-change slot 8 reads 164 kHz and the band slot 14 reads 157 kHz between its last windows, against 0.3 MHz, so the band and level slots have no room. The bit-2 slots read 5 to 58 kHz and could lose 30 ns each, 7 k time points in all, which was not tried. The first slot reads `f_high_ghz` and was left as it is.
- **A longer time step.** The step is capped at 13 ps, about 50 steps a cycle at 1.5 GHz, and the trapezoidal rule pulls an LC tank's frequency down by about (2 pi f h)^2 / 12, 0.1 % at 13 ps. Any other cap moves every frequency figure by more than its spread.
- **A first pause before 0.8 us.** In the third round of `signoff-cost.md` the VCO still drifted by about 20 kHz over a hold that started 0.6 us after `vco_en`, which moved `kvco_mhz_per_v` by 0.5 %.
- **A start-up run of its own.** Running the start-up apart and the holds from the bias's operating point would save about 0.2 us more, at the cost of a third transient and a start-up judged against another run's frequency.
