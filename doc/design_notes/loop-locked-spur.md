# Loop: the reference spur of the locked loop

The `spur` row is judged by the pump bench, which drives the PFD with clean 100 ps edges at one tank phase and balances itself at 35 to 39 ps of static offset. The transistor loop holds 0.9 to 24.8 ps, with `fb` coming slowly from the divider, so its pulses have another shape. The loop bench now also prints the spur of its own locked `vctrl`, beside the pump bench's figure. It adds no simulation.

## How it is read

- `vctrl` is taken from the loop's record over the judged window, the last 10 reference cycles of the run, ending one tank period early because a moving average over one tank period (694 ps) first removes the tank's ripple on `vctrl`.
- A straight line and the 45 MHz component are fitted together by least squares (`spur.harmonic_on_line`). The line takes out what is left of the loop's settling, and a line fitted alone would take part of the harmonic with it. The bench prints the line's slope as `spur_line_uv_per_cycle`.
- The gain is the slope of the model's tuning curve at the window's mean `vctrl`, over +-50 mV. The curve is the one that the loop bench fits at the same corner for its model comparison (`blocks.fit_step`): the VCO with the extracted ILFD as its load, stepped at the lock point with `vctrl` held and then moved onto the VCO with `vctrl` on the pump and filter. The slope is scaled by the varactor lag at 45 MHz (`model.varactor_lag`), because the gate networks let the VCO follow only part of a ripple that fast.
- The sideband follows from narrow-band FM, as in the pump bench (`spur.spur_dbc`). At the 720 MHz outputs the deviation is halved, so the figure is 6.02 dB lower.

| figure | meaning |
|---|---|
| `spur_ripple_uv` | 45 MHz amplitude of `vctrl`, peak |
| `spur_line_uv_per_cycle` | slope of the fitted line |
| `spur_kvco_mhz_per_v` | settled slope of the fitted tuning curve |
| `spur_gain_45mhz_mhz_per_v` | the same with the varactor lag at 45 MHz |
| `spur_vco_dbc` | spur at the 1.44 GHz VCO |
| `spur_out_dbc` | spur at the 720 MHz outputs |

`tests/test_loop.py` checks the figure on a synthetic `vctrl` of known ripple, slope and tank ripple, and checks that a record with a gap, a window outside the record or a `vctrl` too near the end of the curve fails.

## Result

`signoff sim signoff/sampling_clock.toml loop --corner tt -j 1` (run `loop_tt`, schematic with the extracted ILFD), 16.8 ngspice CPU-minutes:

| figure | tt |
|---|---|
| `spur_ripple_uv` | 63.65 |
| `spur_line_uv_per_cycle` | -1.33 |
| `spur_kvco_mhz_per_v` | 79.05 |
| `spur_gain_45mhz_mhz_per_v` | 69.52 |
| `spur_vco_dbc` | -86.17 |
| `spur_out_dbc` | -92.19 |

The other figures of the run were unchanged: `lock_phase_ps` 21.41, `model_error_pct` 5.93, `power_mw` 14.79. The loop bench was not run at ss and ff with this change, so those figures will first come from the next sign-off run.
