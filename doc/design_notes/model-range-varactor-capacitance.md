# Model: the varactor capacitance at each gain of the lock range

The model bench judges `phase_margin` and `bandwidth` at every gain that a part can lock at within half a band step of the preset (`model-lock-range.md`). It used to pair each of those gains with the C2 of the lock point. The varactor capacitance on `vctrl` changes along the range as well, and by more than the gain does at ss: the lock run there reads 3.06 pF from 0.55 to 0.72 V and 2.45 pF from 0.90 to 1.07 V, against 2.20 pF at the lock point's own 20 mV step near 1.13 V. A steep segment below the lock point was therefore judged with too small a C2, and the margin there was optimistic.

## Measurement

The `vco_lock` run already integrates the current of the source that holds `vctrl`, to read the capacitance at the lock step. We now read the same charge at the end of every tuning slot of that run, so no simulation is added.

- Each reading is the time average over the last 10 ns of the slot, which removes the tank's ripple.
- The leak line measured before the lock step is taken out.
- A 30 ns slot still lacks part of its step, because the slices' gate networks let the charge through with the lag. That part is put back with the fast share and time constant fitted at the lock step (`blocks.settle_points`), as for the tuning points.
- The same correction applied to the window 10 ns earlier must give the same step within 2 % (`CHARGE_SETTLED`), or the fit fails. In the runs below the worst difference was 0.78 % at tt, 0.94 % at ss and 0.44 % at ff.

The fit stores the settled charge against `vctrl` on the lock band (`vctrl_charge`, zero at the lock point). A gain is the slope of a tuning segment, and the capacitance paired with it is the rise of the charge over the same segment divided by its span, so both are means over the same stretch of `vctrl`. The lock point's own gain keeps the capacitance of its own step. At each point C2 is the MIM, wire and pump part of the lock point's C2 plus that capacitance. `judged_loop` refuses fitted parameters that have varactor capacitance but no charge curve, and a segment outside the span the curve was read over.

No relation between the gain and the capacitance is assumed. The capacitance falls steadily as `vctrl` rises at every corner, while the gain peaks in the middle of the range (table below).

The lag itself (the fast shares and the time constant) is still taken at the lock point for every gain. Fits of the lag to each 30 ns slot gave 12 to 17 ns at tt against 26.5 ns at the lock step, because a slot holds only about 40 cycles and the tails of the earlier steps, so they were not used.

## Capacitance and loop figures over the range

Model bench runs `signoff sim signoff/sampling_clock.toml model --corner C -j 1` after the change (schematic block runs with the extracted ILFD, R = 7.5 kohm, C1 = 61.2 pF). The margin and bandwidth are given with the lock point's varactor capacitance (as before) and with the segment's own.

| corner | segment, V | gain, MHz/V | varactor, pF | margin, deg, before | margin, deg | bandwidth, MHz, before | bandwidth, MHz |
|---|---|---|---|---|---|---|---|
| tt | 0.582 to 0.733 | 66.3 | 3.05 | 56.95 | 56.19 | 1.212 | 1.204 |
| tt | 0.733 to 0.806 | 78.9 | 2.74 | 56.38 | 56.47 | 1.415 | 1.416 |
| tt | 0.826 to 0.884 | 83.9 | 2.75 | 56.01 | 56.10 | 1.495 | 1.496 |
| tt | 0.884 to 1.034 | 87.1 | 2.46 | 55.75 | 56.78 | 1.545 | 1.558 |
| tt | 1.034 to 1.185 | 80.9 | 2.17 | 56.24 | 58.17 | 1.447 | 1.470 |
| tt | lock step at 0.806 | 81.9 | 2.77 | 56.17 | 56.17 | 1.463 | 1.463 |
| ss | 0.552 to 0.723 | 64.5 | 3.06 | 60.34 | 57.82 | 1.161 | 1.138 |
| ss | 0.723 to 0.895 | 79.7 | 2.79 | 59.17 | 57.18 | 1.408 | 1.385 |
| ss | 0.895 to 1.066 | 83.7 | 2.45 | 58.76 | 57.88 | 1.472 | 1.461 |
| ss | 1.066 to 1.127 | 75.4 | 1.91 | 59.57 | 60.56 | 1.339 | 1.349 |
| ss | lock step at 1.127 | 74.3 | 2.20 | 59.66 | 59.66 | 1.322 | 1.322 |
| ff | 0.589 to 0.727 | 61.2 | 2.98 | 54.73 | 53.96 | 1.168 | 1.161 |
| ff | 0.727 to 0.843 | 77.4 | 2.80 | 55.41 | 55.03 | 1.433 | 1.429 |
| ff | 0.863 to 1.003 | 87.2 | 2.49 | 55.30 | 55.84 | 1.592 | 1.599 |
| ff | 1.003 to 1.141 | 86.5 | 2.22 | 55.31 | 56.67 | 1.581 | 1.598 |
| ff | lock step at 0.843 | 83.4 | 2.66 | 55.38 | 55.38 | 1.530 | 1.530 |

The lock ranges are 0.683 to 1.098 V at tt, 0.658 to 1.144 V at ss and 0.702 to 1.062 V at ff. A segment that starts at the lock step repeats the step and is left out of the table.

## Judged figures

Before are the same runs on the code without the charge curve, after are the runs above. Both are model figures fitted to schematic block runs with the extracted ILFD. `lock_time` comes from the edge-by-edge model, which still takes C2 at the lock point, so it does not move. The loop bench's step fit does not read the charge, and the model that it compares with the transistor loop is unchanged, so `model_agreement` was not rerun.

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| `phase_margin_deg` | 55.75 | 56.10 | 58.76 | 57.18 | 54.73 | 53.96 |
| `kvco_margin_mhz_per_v` | 87.09 | 83.93 | 83.66 | 79.69 | 61.25 | 61.25 |
| `vctrl_cap_margin_pf` | | 2.746 | | 2.792 | | 2.982 |
| `bandwidth_mhz` | 1.212 | 1.204 | 1.161 | 1.138 | 1.168 | 1.161 |
| `vctrl_cap_bandwidth_pf` | | 3.054 | | 3.061 | | 2.982 |
| `lock_time_us` | 35.89 | 35.89 | 35.69 | 35.69 | 35.51 | 35.51 |

Every judged bandwidth is the one at the bottom of the range, where the gain is lowest and the capacitance highest. The smallest margin is 53.96 degrees at ff, so every corner keeps more than 3.9 degrees above the specification's 50 and the filter stays as it is. At tt the margin rises, because the steepest segment lies above the lock point, where the varactors hold less.

The bench's CPU time does not grow. The whole bench printed 5.79, 4.24 and 4.99 CPU-minutes before and 5.70, 4.07 and 4.81 after at tt, ss and ff, and the `vco_lock` run took 38.5, 36.7 and 37.3 CPU seconds before and 34.1, 31.7 and 40.1 after. The machine was shared with other runs, which accounts for these differences.
