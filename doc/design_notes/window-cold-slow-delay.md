# window: delay over 1.4 ns at ss and -40 C

The phase-window delay cell (`late_delay`, `window-delay-cell.md`) misses `phase_window_delay` at the slow, cold crossing. `benches/window.sp` at ss, 1.71 V, -40 C with high resistors and capacitors prints a `delay_ns` of 1.450 ns (ref 1.423 ns, fb 1.450 ns) against the 0.7 to 1.4 ns of the row. The same deck reads 1.261 ns at the sign-off ss corner (85 C). Run of `make crossings` (`build/crossings/ss_cold/window`), schematic.

| crossing | `delay_ns` | ref, ns | skew, ps | supply, ps per 10 mV |
|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C high | 1.450 | 1.423 | -26.4 | -14.9 |
| ss, 1.71 V, 85 C, R and C low | 0.955 | 0.939 | -15.3 | -7.7 |
| ff, 1.71 V, 85 C, R and C low | 0.841 | 0.839 | -1.6 | -6.2 |
| ff, 1.89 V, -40 C, R and C high | 1.101 | 1.099 | -1.9 | -8.2 |

## Cause

The high-resistance poly has a positive temperature coefficient (tc1 = 0.51e-3 per K in the kit), so its resistance falls by about 6 % from 85 to -40 C and the RC alone would make the cell faster when cold. The delay grows by 15 % instead, so the extra time is in the transistors. Two parts of the cell slow down at ss and -40 C:

- The long-gate squaring inverter (M7/M8, L = 0.5 um) switches on the exponential tail of node `b`. At -40 C the thresholds are higher, so `b` must fall further before M7 pulls `c` up, and on an exponential the time grows with ln(VDD/Vswitch).
- The other stages at 1.71 V and high threshold add their own delay, and the fb cell sees a 1.50 V swing, so the supply sensitivity doubles (-14.9 ps per 10 mV).

The spread over all the corners and crossings now runs from 0.796 ns (ff sign-off corner) to 1.450 ns, a ratio of 1.82 against the 2.0 that the row allows, so a centred cell fits with about 4 % margin at each end.

Scratch runs of the same deck through the crossings script separate the two parts (fb level 1.50 V unless given):

| run | `delay_ns` |
|---|---|
| ss, 1.71 V, 85 C, R and C high (sign-off ss) | 1.261 |
| ss, 1.71 V, 27 C, R and C high | 1.336 |
| ss, 1.71 V, -40 C, R and C nominal | 1.255 |
| ss, 1.71 V, -40 C, R and C high | 1.450 |
| the same, fb level 1.42 V | 1.467 |
| the same, fb level 1.361 V (vddc bench at the crossing) | 1.485 |

The bench's fb level comes from the supply (1.50 V at 1.71 V), while the vddc bench at the same crossing gives 1.361 V under its 6 mA load, so the crossing run is optimistic about the fb cell by up to 35 ps.

## Proposed fix

Not applied, since circuits are left as they are here.

- Shorten `XR1` of `late_delay` from L = 25 to about 23.5 um, which moves every delay down by about 4 % of the RC share (about 60 % of the delay, from the high against low passives runs at 85 C). This puts ss at -40 C near 1.40 ns and the ff corner near 0.77 ns, so both ends would have little margin.
- Better, cut the transistors' share of the delay, which is the part that grows when cold: M7/M8 and M9/M10 at L = 0.35 and 0.15 um instead of 0.5 and 0.35 um, with `XR1` lengthened to keep 1.0 ns at tt. The RC then sets more of the delay, and its spread (poly and MIM corners) is the same at both temperatures.

Either change needs `window.sp` rerun at the three corners, its 16 mismatch samples, and the four crossings.
