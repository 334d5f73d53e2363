# vco bench: the charge check read a steady leak as a step still moving

In the clean-clone sign-off run of eabfa78, with the ILFD simulated from its extraction, the vco bench refused its lock figures at tt and ff: the charge drawn from `vctrl` moved by 2.83 % (tt) and 2.47 % (ff) of the step between its last two 38 ns windows, against 2 %. ss read 1.73 %. Because `start_us` is printed only with the other lock figures, the row `vco_start` got no value at tt and ff.

The windows 60 ns apart before the step show a steady drift of the charge (at tt, 1.14e-14 C then 6.06e-15 C, about -5.3e-15 C in 60 ns), which `vctrl_cap_pf` already takes out. The check compared the two windows after the step raw, so 40 ns of that drift (-3.55e-15 C) counted as settling: the raw move was -4.46e-15 C, of which -0.91e-15 C is left with the drift taken out, 0.67 % of the step.

The check now takes out the same drift as the figure and compares the move with the drift-corrected step, against the same 2 %. Its tolerance is unchanged. Runs of the vco bench with it, made outside the clean-clone run (`signoff sim signoff/sampling_clock.toml vco --corner C --out build/post/vco_C`, ILFD extracted):

| figure | tt | ff |
|---|---|---|
| charge moved, drift taken out, % of the step | 0.670 | 0.165 |
| `start_us` | 0.2442 | 0.2494 |
| `lock_band`, `lock_vctrl_v` | 2, 0.857 V | 4, 0.899 V |
| `kvco_mhz_per_v` | 83.65 | 85.85 |
| `vctrl_cap_pf` | 2.711 | 2.595 |
| `offset_pickup_pct` | 0.868 | 0.611 |
| `pushing_mhz_per_v` | -7.28 | -7.77 |

At ss the clean-clone run passed the old check at 1.73 %. Its own four charge windows give 0.40 % with the drift taken out, by hand.
