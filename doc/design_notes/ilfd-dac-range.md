# ilfd_dac: the ladder's range moved up for the drawn ring

The drawn ILFD runs at about 0.65 of its bare schematic (`ilfd-layout.md`), so with the ladder sized for the schematic the 4-step trim search ended on code 15 at tt and ss (`ilfd-drawn-trim-reach.md`). The ring itself had headroom. At code 15 the old ladder put the tail gates at 0.961 V and the head gates at 0.420 V (tt, vddc 1.55 V), far from fully on, so the fix is in `xschem/ilfd_dac.sch` alone. The ring, its layout and the reference devices are unchanged.

## Change

The ladder drives a current into the tail reference `Mdiode_n`, and `Mmirror` copies three times that current into the head reference `Mdiode_p`. Two resistors set that current:

| device | before | now | tail reference current at tt |
|---|---|---|---|
| `Rbase` (vddc to `vbn`) | L=6.48 | L=2.55 | 36 uA at code 0 before, 66 uA now |
| `Rlad_out` (ladder output to `vbn`) | L=7.63 | L=1.5 | 8 uA more a code now |

The tail reference now takes 66 uA at code 0 and 187 uA at code 15. At code 8 the gates sit at 0.980 V (`vbn`) and 0.397 V (`vbp`), against 0.900 and 0.496 V before (operating point of the ladder alone, vddc held at 1.55 V, tt). The R-2R legs, the bit drivers and the reference devices keep their sizes.

## Choosing the range

The bounds come from the slow and fast corners. The ring at ss runs at about 0.82 of its speed at tt and at ff about 1.23 times, so with tt trimmed near code 8 the slow corner must gain about 22 % between codes 8 and 12. The trim also has to land at code 12 or below at ss and at code 3 or above at ff. A lower `Rlad_out` steepens the trim curve and a lower `Rbase` raises it as a whole. The gain from code 8 to code 12 stayed between 1.21 and 1.30 for every pair tried, and it falls as the ring speeds up, because the heads and tails approach full conduction.

Scratch runs, with the extracted ILFD (`signoff extract signoff/ilfd.toml ilfd`) free-running with its ladder, tap buffers and output buffers, VCO off, counted over 8 to 20 ns as in `benches/ilfd_core.sp` (ring frequency in MHz):

| run | `Rbase` L | `Rlad_out` L | corner | code 0 | code 8 | code 12 | code 15 |
|---|---|---|---|---|---|---|---|
| before | 6.48 | 7.63 | tt | 241.3 | 452.7 | | 675.9 |
| A | 3.6 | 3.0 | tt | 333.2 | 632.3 | 789.9 | 903.9 |
| B | 3.0 | 2.6 | tt | 392.0 | 698.5 | 851.5 | 959.1 |
| B | 3.0 | 2.6 | ss | | 569.5 | 695.4 | |
| C | 3.4 | 1.2 | tt | 275.2 | 629.8 | 817.5 | 949.2 |
| D | 3.2 | 1.6 | tt | 319.3 | 659.4 | 834.8 | 957.3 |
| E | 2.8 | 1.4 | tt | 363.7 | 708.2 | 878.0 | 994.3 |
| F | 2.6 | 1.8 | tt | 416.4 | 743.4 | 899.4 | 1006.4 |
| G | 2.7 | 1.6 | tt | 389.6 | 725.6 | 888.4 | 1000.1 |
| G | 2.7 | 1.6 | ss | | | 722.7 | |
| J | 2.55 | 1.5 | tt | | 746.3 | | |
| J | 2.55 | 1.5 | ss | | | 736.2 | |

B would trim at code 13 at ss (695.4 MHz at code 12). G trims at 8, 12 and 5 at tt, ss and ff, but ss is then one code from the limit and 2 % slower would take it to code 13. J is G moved up by about 3 %. It trims at code 7 at tt, where codes 7 and 8 give 712.9 and 746.3 MHz, at code 11 at ss and at code 4 at ff. J is the change above.

## Results

Runs ilfd1_tt, ilfd1_ss and ilfd1_ff of `signoff sim signoff/sampling_clock.toml ilfd`, with the ILFD from its layout (`parasitics = "c"`) and every other cell from its schematic. The ss and ff runs had `--samples 0`, and the tt run also made the 16 fixed-seed mismatch samples.

| figure | row | tt | ss | ff |
|---|---|---|---|---|
| ring at code 0, MHz | | 408.7 | 324.8 | 517.9 |
| ring at code 8, MHz | | 745.4 | 605.4 | 918.4 |
| ring at code 15, MHz | | 1014.3 | 818.9 | 1257.5 |
| `trim_code` | `trim_reach` (1 to 14) | 7 | 11 | 4 |
| `trim_step_min_mhz` | `trim_direction` (at least 1) | 33.3 | 24.2 | 42.7 |
| `quad_error_deg` | `quadrature_corners` (at most 3) | 0.079 | 0.121 | 0.030 |
| `duty_error_pct` | `duty` (at most 2) | 0.35 | 0.89 | 0.86 |
| lock range, input GHz | at least 0.84 to 2.04 | below 0.4 to 2.365 | below 0.4 to 1.995 | below 0.4 to 2.735 |
| `vco_ghz` | | 1.449 | 1.428 | 1.445 |

Over the 16 samples at tt the ring at code 8 spreads from 692.4 to 775.2 MHz and the trim lands on codes 6 to 9 (`trim_reach_mismatch`). The worst `quad_error_deg` is 2.78 in sample 10 (`quadrature`, at most 3) and the worst `duty_error_pct` is 0.97 in sample 9 (`duty_mismatch`, at most 2). The bench took 42.6 CPU-minutes at tt with its samples, one ngspice run at a time, 7.4 at ss and 9.6 at ff.

`benches/ilfd_core.sp` on the same extraction (runs core1_tt, core1_ss and core1_ff of `signoff sim signoff/ilfd.toml ilfd_core`) trims at codes 7, 11 and 4 at tt, ss and ff, with `quad_error_deg` 0.085, 0.062 and 0.117.

The loop starts from trim code 8 at every corner (`sampling_clock/loop.py`), where the ring free-runs at 746 MHz (tt), 605 MHz (ss) and 918 MHz (ff). The ilfd_core deck with its search replaced by code 8, injected at 1.44 GHz, locks at all three corners (`quad_error_deg` 0.075, 0.070 and 0.093).

The bench's high lock edge at ss is 1.995 GHz, below the 2.04 GHz that the architecture asks for, and 1.9025 GHz with the old ladder (a copy of the same ss deck with the two old resistor lengths, trim code 15). Its bisection steps are 92.5 MHz wide at that point: 1.995 GHz locked and 2.0875 GHz did not, each after 20 output cycles of settling. A copy of the ilfd bench's ss deck whose lock search tries 2.04 GHz alone, with the same settling and windows, locks there. The ilfd_core deck at ss with code 11 and 2.04 GHz injected, settling for 30 output cycles, also locks (`quad_error_deg` 0.128). The edge therefore lies between 2.04 and 2.0875 GHz, and the printed figure stays below 2.04 GHz only because of the search's grid.

The high-edge search now tries 2.04 GHz, the planned edge, right after 4.4 GHz, and bisects what is left in five more steps (74 MHz at most between the printed figure and the edge). At ss on the extraction (`signoff sim signoff/sampling_clock.toml ilfd --corner ss --samples 0`, run `ilfd_ss`) it locks at 2.04 GHz and at none of 3.22, 2.63, 2.335, 2.1875 and 2.114 GHz, so it prints `lock_high_ghz = 2.04`. The other figures of that run are those of the table above (trim code 11, `quad_error_deg` 0.121, `duty_error_pct` 0.89). The search costs one short run more at each corner.

## Power

Supply current at tt, locked at 1.44 GHz at the trim code, from the ilfd_core deck with the ring and the ladder on separate current probes (extracted ILFD):

| | trim code | ring | ladder | ILFD with ladder |
|---|---|---|---|---|
| before | 15 | 0.762 mA | 0.532 mA | 1.294 mA, 1.99 mW from vddc |
| now | 7 | 0.761 mA | 0.636 mA | 1.397 mA, 2.15 mW from vddc |

vddc sits at 1.538 V in these runs. Drawn through the vddc follower from the 1.8 V supply, the ILFD with its ladder takes 2.51 mW, within its 3.0 mW. The ladder's part grows by 0.10 mA (0.19 mW at 1.8 V) and stays above the 0.2 mW of its own line in the plan, as it already was (`ilfd-trim-reach-mismatch.md`).
