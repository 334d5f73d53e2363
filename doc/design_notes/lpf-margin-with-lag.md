# lpf: phase margin with the varactor lag and the steepest lock gain

The filter was R = 10 kohm (two 5 kohm segments of `res_high_po_0p69`, L = 9.5 um), C1 = 45 pF (25 MIM units of 1.8 pF) and the 0.3 pF shunt MIM beside the VCO. The model bench gave 51.2 degrees and 1.72 MHz at tt (`signoff sim signoff/sampling_clock.toml model --corner tt` before the change), with one VCO gain at the lock point and a fixed C2.

## Cause

Two effects that the model did not carry take that margin below the specification's 50 degrees.

- The varactor gate networks make the VCO follow only about 84 % of a `vctrl` step at once, and the rest with a time constant of 26.5 ns at tt. This is a pole at 6.0 MHz and a zero at 7.1 MHz, and the varactor capacitance on `vctrl` falls by about 15 % above them (`model-varactor-lag.md`). At a 1.7 MHz crossover the pair costs about 2.4 degrees.
- A part whose search ends on the band nearer the target can lock wherever that band lies within half a band step of its frequency at the preset (`model-lock-range.md` gives the other case). At tt that is 0.69 to 1.10 V on band 2, and the tuning curve read in 0.1 to 0.15 V steps reaches 88 to 89 MHz/V there, against 70.7 MHz/V at the lock point (`model-lock-range.md`). The steepest gain moves the crossover up by about a fifth, closer to the C2 pole, the sampling delay and the lag.

C1 alone can't win this back. We estimated the margin with the model's loop gain on the tt parameters then in `tests/cases/params_tt.json`, with a lag of 0.853 and 22.5 ns and the gain raised by 10 to 15 %. At 10 kohm it stayed below 53 degrees even with 72 pF, and R C1 would then grow from 0.45 to 0.72 us, which slows the settling tail that the loop bench must see flat within 2.2 us. We lowered R as well, which lowers the crossover and moves it away from every pole above it, and raised C1 to hold R C1 near 0.46 us.

## Attempts

All rows are model figures from schematic block runs at tt. "Steepest" is the margin at the steepest gain of the lock range, which is the judged `phase_margin`.

| R, C1 | run | margin at the lock point, deg | margin at the steepest gain, deg | bandwidth at the lowest and highest gain, MHz |
|---|---|---|---|---|
| 10 k, 45 pF | before, no lag, lock point only | 51.20 | | 1.72 |
| 8.5 k, 54 pF | first model run with the lag and the range | 53.24 | 51.15 | 1.40, 1.69 |
| 7.5 k, 61.2 pF | final model run | 55.84 | 54.45 | 1.28, 1.57 |

The first attempt was committed before the model had the lock range, from the estimate above, and missed 52 degrees at the steepest gain.

## Fix

R is now two segments of L = 6.85 um (3.75 kohm each, 7.50 kohm read by the bench's ac sweep at tt), and C1 is 34 units (61.2 pF). The shunt MIM stays at 0.3 pF beside the VCO, because it carries the 2.88 GHz ripple of the varactors. The filter grows by nine MIM units.

| figure (model) | tt | ss | ff |
|---|---|---|---|
| `phase_margin_deg` (steepest gain) | 54.45 | 57.62 | 54.26 |
| `phase_margin_lock_deg` | 55.84 | 57.88 | 54.51 |
| `bandwidth_mhz` (judged) | 1.282 | 1.186 | 1.212 |
| `bandwidth_lock_mhz` | 1.282 | 1.478 | 1.301 |

These come from the model bench runs `signoff sim signoff/sampling_clock.toml model --corner tt`, `--corner ss` and `--corner ff` with the final filter. The smallest margin is 54.26 degrees at ff, so every corner keeps more than 2 degrees above the specification's 50. In the loop bench run at tt with this filter the transistor loop settles to 25.0 ps (`lock_phase_ps`, 23.8 ps before) and moves 1.3 ps between its last two windows, and the model agrees within 7.7 % (`model-varactor-lag.md`).

The jitter estimate at tt falls from 0.908 to 0.832 ps rms with the narrower loop. The supply figures move by less than 0.25 ps.

The planted fault `tests/faults/filter_resistor.patch` now draws both segments at L = 0.685 um. With it applied, the bench's `pump` run at tt (sign-off tt header, patched `build/netlist/lpf.spice`) reads R = 1.70 kohm from its ac sweep, and with the other parameters of the final tt run the model gives 19.0 degrees at the lock point and over the range, and 0.70 MHz, so `phase_margin` and `bandwidth` both fail by a wide distance. The whole bench was not rerun with the fault.
