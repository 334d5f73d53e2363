# Loop bench: the run ends once the lock and the spur have settled

The loop bench ran a fixed 2.8 us after `loop_en` at every corner, because ss needed that long to slew from the pump's preset (`loop-ss-settling.md`). It now checks its own settling inside the ngspice run and stops at the first check that passes. The transient's final time is still 2.8 us after `loop_en`, so a loop that never settles ends there and fails as before.

## The checks

From the 50th reference cycle after the aligned edge, the run pauses once every reference cycle, 0.75 of a period after the reference edge, so that the edge just passed is the last judged one. At each pause the control block measures the 20 last reference crossings and the first `fb` crossing after each of them less half a period, exactly the pairs that `waveform.edge_offsets` takes from the table. The run may end at that pause when both hold:

- The mean phase error of the last 10 cycles moves less than 4.8 ps from the 10 before. This is the 5 ps rule of `lock_corners`, with 0.2 ps kept for the difference between the deck's crossings and the table's. Python still judges the 5 ps rule on the table, and the run must end at one of the pauses.
- The 45 MHz amplitude of `vctrl` over the last 10 cycles moves less than 10 % from the 10 before. The deck reads it from integrals of B-source probes (`vctrl` times the cosine and sine at 45 MHz, and the bare basis), and takes out the level and its ramp found from the means of the two half windows. `tests/test_loop.py` runs these lines on a synthetic record and compares them with `spur.harmonic_on_line` within 1 %.

The first check comes after the undershoot, because the two window means pass each other once there and the drift rule is met for a cycle or two (cycle 29 and 30 in the model from 5 or 15 mV below the lock point). The bench prints the run's length after `loop_en` as `settle_us`, and the move of the spur reading from the window before as `spur_settle_pct`.

## Why the spur needs its own rule

The first candidate (`a_tt`, `a_ss`) ended on the phase-error rule alone. At tt it stopped 1.48 us after `loop_en` with every lock figure in place, but the spur read -72.8 dBc against -86.7 in `ref_tt`. While the mean phase error still moves, the pump delivers a net charge each cycle, and its 45 MHz share on `vctrl` outweighs the steady ripple. Read from `ref_tt`'s own table at earlier ends, the ripple was 312 uV at 2.16 us, 141 uV at 2.43 us and 58 uV from 2.79 us on, while the phase-error rule was already met at 2.23 us. The spur figures are not judged, but a figure read before its own settling is no figure, so the second rule was added.

The clean-clone run of dd1ebb4 printed -74.2 dBc at ss against -86.7 and -86.8 at tt and ff. `a_ss` read -71.0 dBc at its phase-rule end, with the ripple still falling by 0.6 a window, so the ss figure of that run was very likely read before the ripple had settled.

## Results

Runs of `signoff sim signoff/sampling_clock.toml loop --corner C --out build/cost3/NAME`, the ILFD from its extraction. `ref_tt` is the bench of 8313bd8. `a_tt` is the held start (`loop-held-start.md`) with the phase-error rule alone, and `c_tt` the held start with both rules, the form that is kept.

| figure | `ref_tt` | `a_tt` | `c_tt` |
|---|---|---|---|
| `lock_phase_ps` | 21.26 | 16.07 | 21.18 |
| `lock_drift_ps` | 0.167 | 4.796 | 0.803 |
| `model_error_pct` | 5.986 | 4.928 | 4.928 |
| `power_mw` | 15.13 | 15.13 | 15.13 |
| `vctrl_final_v` | 0.7907 | 0.8246 | 0.8247 |
| `spur_ripple_uv` | 59.57 | 297.0 | 59.62 |
| `spur_settle_pct` | | | -5.77 |
| `spur_line_uv_per_cycle` | 2.403 | 5.749 | 11.98 |
| `spur_kvco_mhz_per_v` | 79.01 | 79.01 | 79.01 |
| `spur_gain_45mhz_mhz_per_v` | 69.52 | 69.52 | 69.52 |
| `spur_vco_dbc` | -86.74 | -72.79 | -86.73 |
| `spur_out_dbc` | -92.76 | -78.81 | -92.76 |
| `clk_quad_error_deg` | 0.1162 | 0.1250 | 0.1161 |
| `clk_duty_error_pct` | 0.3002 | 0.3007 | 0.3009 |
| `settle_us` | 2.8 (fixed) | 1.48 | 2.258 |

Every figure of `c_tt` is within its spread of `ref_tt`, except these, which move for the reasons given:

- `lock_drift_ps` is read where the rules are first met, not 0.5 us later, so it is larger but under its 5 ps.
- `model_error_pct` falls because the model no longer follows a slew (`loop-held-start.md`). It is the same in `a_tt` and `c_tt` because the largest difference falls in the first cycle.
- `vctrl_final_v` is the instantaneous `vctrl` at the last time point, which carries the pump's pulse and the 78 mV tank ripple, so it moves with the time point it is read at.
- `spur_line_uv_per_cycle` is the slope of `vctrl` that is left when the run ends. It is larger at the earlier end and is fitted out of the spur reading.

`a_tt` is kept only as the record of the refused variant.

## Run time

Time points are rows of `loop.txt` (about 76 a simulated ns in every run). CPU is `/usr/bin/time` of the whole `signoff sim`, with the load of the 8-core machine when each ran.

| run | simulated | time points | ngspice CPU min | bench CPU s | load |
|---|---|---|---|---|---|
| `ref_tt` | 3.172 us | 241.0 k | 13.21 | 860 | 4 to 7 |
| `a_tt` | 1.919 us | 145.7 k | 8.60 | 586 | 9 to 10 |
| `c_tt` | 2.697 us | 204.9 k | 11.55 | 760 | 4 to 5 |

The step fit (`blocks.fit_step`) took 1.03 to 1.08 CPU-minutes in each. With `ref_tt` and `c_tt` at about the same load, the tt corner costs 12 % less CPU and 15 % fewer time points. The held start alone does not shorten tt much, because the preset there is only 78 mV from the lock point. The spur rule costs 0.78 us of the 1.32 us that the phase rule alone saved at tt.
