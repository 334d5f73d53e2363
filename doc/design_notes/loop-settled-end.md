# Loop bench: the run ends once the lock and the spur have settled

The loop bench ran a fixed 2.8 us after `loop_en` at every corner, because ss needed that long to slew from the pump's preset (`loop-ss-settling.md`). It now checks its own settling inside the ngspice run and stops at the first check that passes. The transient's final time is still 2.8 us after `loop_en`, so a loop that never settles ends there and fails as before.

## The checks

From the 50th reference cycle after the aligned edge, the run pauses once every reference cycle, 0.75 of a period after the reference edge, so that the edge just passed is the last judged one. At each pause the control block measures the 20 last reference crossings and the first `fb` crossing after each of them less half a period, exactly the pairs that `waveform.edge_offsets` takes from the table. The run may end at that pause when both hold:

- The mean phase error of the last 10 cycles moves less than 4.8 ps from the 10 before. This is the 5 ps rule of `lock_corners`, with 0.2 ps kept for the difference between the deck's crossings and the table's. Python still judges the 5 ps rule on the table, and the run must end at one of the pauses.
- The 45 MHz phasor of `vctrl` over the last 10 cycles moves by less than 10 % of its magnitude from the 10 before. The deck reads it from integrals of B-source probes (`vctrl` times the cosine and sine at 45 MHz, and the bare basis), and takes out the level and its ramp found from the means of the two half windows. `tests/test_loop.py` runs these lines on a synthetic record and compares them with `loop.ripple_phasor` within 1 to 2 %.

The first check comes after the undershoot, because the two window means pass each other once there and the drift rule is met for a cycle or two (cycle 29 and 30 in the model from 5 or 15 mV below the lock point). The bench prints the run's length after `loop_en` as `settle_us`, and the move of the 45 MHz phasor from the window before, as a share of its magnitude, as `spur_settle_pct`. A run that reaches its last check unsettled prints the figure as it is read there, as the fixed-length bench did, with `spur_settle_pct` over 10.

## Why the spur needs its own rule

The first candidate (`a_tt`, `a_ss`) ended on the phase-error rule alone. At tt it stopped 1.48 us after `loop_en` with every lock figure in place, but the spur read -72.8 dBc against -86.7 in `ref_tt`. While the mean phase error still moves, the pump delivers a net charge each cycle, and its 45 MHz share on `vctrl` outweighs the steady ripple. Read from `ref_tt`'s own table at earlier ends, the ripple was 312 uV at 2.16 us, 141 uV at 2.43 us and 58 uV from 2.79 us on, while the phase-error rule was already met at 2.23 us. The spur figures are not judged, but a figure read before its own settling is no figure, so the second rule was added.

The clean-clone run of dd1ebb4 printed -74.2 dBc at ss against -86.7 and -86.8 at tt and ff. The bench of 8313bd8 rerun at ss (`ref_ss`) printed every figure of that run again (-74.19 dBc), and in its own table the 45 MHz amplitude still fell by 39 % and the phasor moved by 47 % over the last window. The ss spur of the fixed-length bench was therefore read before it had settled.

## Amplitude or phasor

The second candidate (`c_tt`, `c_ss`, `c_ff`) judged the ripple on its amplitude. At ff it stopped 1.59 us after `loop_en` with the amplitude at 37 uV and -91.1 dBc, because the net charge's phasor, falling, passed the steady one at an angle and the sum dipped through the steady amplitude. The table's own reading of the window before differed by 16 %. The amplitude is therefore no rule, and the rule is now judged on the phasor (`d_ff`).

Judged on the phasor, none of the other runs had settled when it ended. In the table of `c_tt` the phasor turned by 42 degrees over the last window at 59.7 uV, and at the end of `ref_tt`, from the preset, it still turned by 8 degrees a window (a 14 % move) at 58 to 59 uV. At tt the amplitude has come within a few percent by about 2.8 us after `loop_en`, but a residue at right angles to it is still decaying. At ss the move was 27 % at the end of `c_ss` and 47 % at the end of `ref_ss`.

## Results

Runs of `signoff sim signoff/sampling_clock.toml loop --corner C --out build/cost3/NAME`, the ILFD from its extraction. `ref_tt` and `ref_ss` are the bench of 8313bd8. `a_*` is the held start (`loop-held-start.md`) with the phase-error rule alone, and `c_*` the held start with the phase-error rule and the amplitude rule. `c_ff` was not repeated with the bench of 8313bd8, and the clean-clone run of dd1ebb4 printed 18.5 ps, 5.7 %, 16.95 mW and -86.8 dBc there.

| figure | `ref_tt` | `a_tt` | `c_tt` | `ref_ss` | `a_ss` | `c_ss` | `c_ff` |
|---|---|---|---|---|---|---|---|
| `lock_phase_ps` | 21.26 | 16.07 | 21.18 | 17.01 | 28.18 | 21.10 | 18.35 |
| `lock_drift_ps` | 0.167 | 4.796 | 0.803 | 2.277 | 4.677 | 0.919 | 0.489 |
| `model_error_pct` | 5.986 | 4.928 | 4.928 | 11.92 | 6.138 | 6.137 | 4.719 |
| `power_mw` | 15.13 | 15.13 | 15.13 | 13.32 | 13.32 | 13.32 | 16.95 |
| `vctrl_final_v` | 0.7907 | 0.8246 | 0.8247 | 1.102 | 1.057 | 1.058 | 0.8346 |
| `spur_ripple_uv` | 59.57 | 297.0 | 59.62 | 258.4 | 373.8 | 175.2 | 37.06 |
| `spur_line_uv_per_cycle` | 2.403 | 5.749 | 11.98 | -10.67 | 7.411 | 1.966 | 1.422 |
| `spur_kvco_mhz_per_v` | 79.01 | 79.01 | 79.01 | 76.16 | 76.23 | 76.19 | 78.85 |
| `spur_gain_45mhz_mhz_per_v` | 69.52 | 69.52 | 69.52 | 67.98 | 68.04 | 68.01 | 68.01 |
| `spur_vco_dbc` | -86.74 | -72.79 | -86.73 | -74.19 | -70.98 | -77.56 | -91.06 |
| `spur_out_dbc` | -92.76 | -78.81 | -92.76 | -80.21 | -77.00 | -83.59 | -97.08 |
| `clk_quad_error_deg` | 0.1162 | 0.1250 | 0.1161 | 0.2478 | 0.2594 | 0.2229 | 0.1388 |
| `clk_duty_error_pct` | 0.3002 | 0.3007 | 0.3009 | 0.4388 | 0.4412 | 0.4384 | 0.5148 |
| `settle_us` | 2.8 (fixed) | 1.48 | 2.258 | 2.8 (fixed) | 1.947 | 2.680 | 1.591 |

The `spur_settle_pct` of `c_tt`, `c_ss` and `c_ff` above was printed on the amplitude (-5.8, -9.5 and 16.1 %).

The figures that move, and why:

- `lock_phase_ps` at tt is read 4 ps lower at the phase-rule end (`a_tt`), where the mean error still creeps by about 0.2 ps a cycle, and comes back to `ref_tt`'s value at the later end of `c_tt`. At ss the phase error still moves by 0.9 ps (`c_ss`) and 2.3 ps (`ref_ss`) a window at the end, from different starts, and the two readings differ by 4 ps.
- `lock_drift_ps` is read where the rules are first met, so it is larger than at a fixed end, but under its 5 ps.
- `model_error_pct` falls, most at ss, because the model no longer follows a slew (`loop-held-start.md`). It does not change between `a_*` and `c_*` because the largest difference falls in the first cycles.
- `vctrl_final_v` is the instantaneous `vctrl` at the last time point, which carries the pump's pulse and the 78 mV tank ripple, so it moves with the time point it is read at.
- `spur_line_uv_per_cycle` is the slope of `vctrl` that is left when the run ends, and is fitted out of the spur reading.
- The spur figures of every `a_*` run and of `c_ff`, `ref_ss` and `c_ss` were read before the ripple had settled (above).
- `clk_quad_error_deg` at ss moved from 0.248 to 0.223 degrees, with the outputs read over a window that ends 0.12 us earlier in the step. Its run-to-run spread at ss was not measured.

## Run time

Time points are rows of `loop.txt` (about 75 a simulated ns in every run). CPU is `/usr/bin/time` of the whole `signoff sim`, with the load of the 8-core machine when each ran.

| run | simulated | time points | ngspice CPU min | bench CPU s | load |
|---|---|---|---|---|---|
| `ref_tt` | 3.172 us | 241.0 k | 13.21 | 860 | 4 to 7 |
| `a_tt` | 1.919 us | 145.7 k | 8.60 | 586 | 9 to 10 |
| `c_tt` | 2.697 us | 204.9 k | 11.55 | 760 | 4 to 5 |
| `ref_ss` | 3.181 us | 237.7 k | 12.68 | 834 | 3 to 4 |
| `a_ss` | 2.395 us | 179.0 k | 9.99 | 665 | 6 to 10 |
| `c_ss` | 3.128 us | 233.9 k | 12.64 | 823 | 3 to 4 |
| `c_ff` | 2.043 us | 157.8 k | 9.25 | 638 | 2 to 4 |

The step fit (`blocks.fit_step`) took 1.0 to 1.1 CPU-minutes in each. Against the bench of 8313bd8 run at about the same load, `c_tt` cost 12 % less CPU and 15 % fewer time points, and `c_ss` about the same. The phase-error rule alone took 40 % of the time points out at tt and 25 % at ss, but those runs read the spur before it had settled.

## The phasor rule

`d_tt` and `d_ff` are the bench as it now stands. `d_ss` was not run.

| figure | `ref_tt` | `d_tt` | `c_ff` | `d_ff` |
|---|---|---|---|---|
| `lock_phase_ps` | 21.26 | 21.27 | 18.35 | 18.22 |
| `lock_drift_ps` | 0.167 | 0.131 | 0.489 | 0.028 |
| `model_error_pct` | 5.986 | 4.928 | 4.719 | 4.718 |
| `power_mw` | 15.13 | 15.13 | 16.95 | 16.95 |
| `vctrl_final_v` | 0.7907 | 0.8248 | 0.8346 | 0.8282 |
| `spur_ripple_uv` | 59.57 | 60.90 | 37.06 | 44.15 |
| `spur_settle_pct` | | 8.3 (phasor) | 16.1 (amplitude) | 19.1 (phasor) |
| `spur_line_uv_per_cycle` | 2.403 | 1.274 | 1.422 | -4.266 |
| `spur_vco_dbc` | -86.74 | -86.55 | -91.06 | -89.54 |
| `spur_out_dbc` | -92.76 | -92.57 | -97.08 | -95.56 |
| `clk_quad_error_deg` | 0.1162 | 0.1163 | 0.1388 | 0.1318 |
| `clk_duty_error_pct` | 0.3002 | 0.3005 | 0.5148 | 0.5148 |
| `settle_us` | 2.8 (fixed) | 2.503 | 1.591 | 2.014 |
| simulated, time points | 3.172 us, 241.0 k | 2.941 us, 223.5 k | 2.043 us, 157.8 k | 2.465 us, 190.5 k |
| bench CPU s, load | 860, 4 to 7 | 849, 1 to 2 | 638, 2 to 4 | 761, 2 |

At tt the deck met both rules 2.50 us after `loop_en`, the table's own reading agreed (8.3 %), and every figure is within its spread of `ref_tt` except `model_error_pct` and `vctrl_final_v`, for the reasons above. The spur moved by 0.19 dB. The run is 7 % shorter in time points than `ref_tt`. The CPU times were taken at different loads and do not show it.

At ff the deck met the phasor rule at the 90th cycle, 2.01 us after `loop_en`, with a move of 9.4 %, and the table's reading of the same window, through the tank-period boxcar and one tank period earlier, moved by 19.1 %. The ripple there is about 45 uV, and read window by window it still moves by 10 to 20 % from one cycle's window to the next (52.9, 57.1 and 46.5 uV at cycles 88 to 90 in the table of `d_ff`). A 10 % rule on so small a ripple is met by chance, so the ff spur of `d_ff` is no better settled than that of `c_ff`, and the bench says so through `spur_settle_pct`. At ss the ripple of `c_ss` still moved by 27 % on its phasor at 2.68 us, so the ss run will reach its last check, as the fixed-length bench did.

## What is left

Read settled on its phasor, the locked spur needs the loop to run about as long as the fixed 2.8 us at tt and ss, and its reading at ff is not steady enough for a 10 % rule. This bench therefore cannot reach 7 CPU-minutes a corner while it reads that figure. The lock, power, model and output figures are settled by the phase-error rule alone at 1.5 to 2.0 us after `loop_en` (`a_tt`, `a_ss`, `c_ff`), which would take 25 to 40 % of the time points out. The spur of the locked loop would then need a reading of its own from a settled loop, or one that separates the net charge of the settling loop from the steady ripple. Neither was tried.
