# Model: the varactor capacitance at each gain of the lock range

The model bench judges `phase_margin` and `bandwidth` at every gain that a part can lock at within half a band step of the preset (`model-lock-range.md`). It used to pair each of those gains with the C2 of the lock point. The varactor capacitance on `vctrl` changes along the range as well, and by more than the gain does at ss: the lock run there reads 3.08 pF from 0.55 to 0.72 V and 2.44 pF from 0.90 to 1.07 V, against 2.20 pF at the lock point's own 20 mV step near 1.13 V. A steep segment below the lock point was therefore judged with too small a C2, and the margin there was optimistic.

## Measurement

The `vco_lock` run already integrates the current of the source that holds `vctrl`, to read the capacitance at the lock step. We now read the same charge at the end of every tuning slot of that run.

- Each reading is the time average over the last 10 ns of the slot, which removes the tank's ripple.
- The leak line measured before the lock step is taken out.
- A slot still lacks part of its step, because the slices' gate networks let the charge through with the lag. That part is put back with the fast share and time constant fitted at the lock step (`blocks.settle_points`), as for the tuning points.
- The same correction applied to the window 10 ns earlier must give the same step within 2 % (`CHARGE_SETTLED`), or the fit fails.

The fit stores the settled charge against `vctrl` on the lock band (`vctrl_charge`, zero at the lock point). A gain is the slope of a tuning segment, and the capacitance paired with it is the rise of the charge over the same segment divided by its span, so both are means over the same stretch of `vctrl`. The lock point's own gain keeps the capacitance of its own step. At each point C2 is the MIM, wire and pump part of the lock point's C2 plus that capacitance. `judged_loop` refuses fitted parameters that have varactor capacitance but no charge curve, and a segment outside the span that the curve was read over.

No relation between the gain and the capacitance is assumed. The capacitance falls steadily as `vctrl` rises at every corner, while the gain peaks in the middle of the range (table below).

The lag itself (the fast shares and the time constant) is still taken at the lock point for every gain. Fits of the lag to each 30 ns slot gave 12 to 17 ns at tt against 26.5 ns at the lock step, because a slot holds only about 40 cycles and the tails of the earlier steps, so they were not used.

## The lowest point of the lock run

The lock run reaches its lowest point from the lock step, a fall of 0.24 to 0.6 V, which is by far its largest step. At ss, 1.71 V, -40 C with high passives the corrected charge of the next slot still moved 2.1 % between its last two windows, and the fit stopped there. The single time constant of the lag does not describe so large a step well enough. The lowest point is now held for 60 ns instead of 30, and the run grows from 500 to 530 ns. The worst difference between the two windows is then 0.84 % at that crossing, and 0.55 %, 0.71 % and 0.47 % at tt, ss and ff.

The frequency read at the lowest point moves with this as well, because it carries the same correction. At that crossing it rose by 1.06 MHz, and the lowest segment's gain fell from 59.0 to 54.8 MHz/V (0.528 to 0.691 V). At the sign-off corners it fell by 0.9, 0.8 and 1.1 MHz/V at tt, ss and ff.

## Capacitance and loop figures over the range

Model bench runs `signoff sim signoff/sampling_clock.toml model --corner C -j 1` with the final code (schematic block runs with the extracted ILFD, R = 7.5 kohm, C1 = 61.2 pF). The margin and bandwidth are given with the lock point's varactor capacitance and with the segment's own.

| corner | segment, V | gain, MHz/V | varactor, pF | margin, deg, lock point's C2 | margin, deg | bandwidth, MHz, lock point's C2 | bandwidth, MHz |
|---|---|---|---|---|---|---|---|
| tt | 0.582 to 0.733 | 65.4 | 3.04 | 56.96 | 56.25 | 1.198 | 1.190 |
| tt | 0.733 to 0.806 | 79.3 | 2.75 | 56.36 | 56.42 | 1.421 | 1.421 |
| tt | 0.826 to 0.884 | 83.5 | 2.72 | 56.05 | 56.21 | 1.489 | 1.491 |
| tt | 0.884 to 1.034 | 87.3 | 2.46 | 55.74 | 56.78 | 1.547 | 1.561 |
| tt | 1.034 to 1.185 | 80.9 | 2.17 | 56.25 | 58.16 | 1.446 | 1.469 |
| tt | lock step at 0.806 | 81.9 | 2.77 | 56.17 | 56.17 | 1.463 | 1.463 |
| ss | 0.552 to 0.723 | 63.7 | 3.08 | 60.38 | 57.81 | 1.148 | 1.125 |
| ss | 0.723 to 0.895 | 79.8 | 2.78 | 59.16 | 57.20 | 1.409 | 1.387 |
| ss | 0.895 to 1.066 | 83.8 | 2.44 | 58.75 | 57.89 | 1.474 | 1.464 |
| ss | 1.066 to 1.127 | 75.4 | 1.90 | 59.57 | 60.60 | 1.339 | 1.349 |
| ss | lock step at 1.127 | 74.3 | 2.20 | 59.66 | 59.66 | 1.322 | 1.322 |
| ff | 0.589 to 0.727 | 60.1 | 2.99 | 54.63 | 53.84 | 1.150 | 1.143 |
| ff | 0.727 to 0.843 | 77.6 | 2.83 | 55.41 | 54.94 | 1.436 | 1.430 |
| ff | 0.863 to 1.003 | 87.1 | 2.46 | 55.30 | 55.92 | 1.591 | 1.599 |
| ff | 1.003 to 1.141 | 86.5 | 2.22 | 55.31 | 56.67 | 1.581 | 1.599 |
| ff | lock step at 0.843 | 83.4 | 2.66 | 55.38 | 55.38 | 1.530 | 1.530 |

The lock ranges are 0.682 to 1.098 V at tt, 0.658 to 1.143 V at ss and 0.702 to 1.062 V at ff. A segment that starts at the lock step repeats the step and is left out of the table.

## Judged figures

Before are the same runs on the code without the charge curve and with a 30 ns lowest slot, after are the runs above. Both are model figures fitted to schematic block runs with the extracted ILFD. `lock_time` comes from the edge-by-edge model, which still takes C2 at the lock point, so it does not move. The loop bench's step fit does not read the charge and keeps its own slots, and the model that it compares with the transistor loop is unchanged, so `model_agreement` was not rerun.

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| `phase_margin_deg` | 55.75 | 56.17 | 58.76 | 57.20 | 54.73 | 53.84 |
| `kvco_margin_mhz_per_v` | 87.09 | 81.94 | 83.66 | 79.75 | 61.25 | 60.14 |
| `vctrl_cap_margin_pf` | | 2.774 | | 2.783 | | 2.993 |
| `bandwidth_mhz` | 1.212 | 1.190 | 1.161 | 1.125 | 1.168 | 1.143 |
| `vctrl_cap_bandwidth_pf` | | 3.038 | | 3.084 | | 2.993 |
| `lock_time_us` | 35.89 | 35.89 | 35.69 | 35.69 | 35.51 | 35.51 |

Every judged bandwidth is the one at the bottom of the range, where the gain is lowest and the capacitance highest. The smallest margin is 53.84 degrees at ff, so every corner keeps more than 3.8 degrees above the specification's 50 and the filter stays as it is. At tt the margin rises, because the steepest segment lies above the lock point, where the varactors hold less.

The whole bench printed 5.79, 4.24 and 4.99 CPU-minutes before and 6.55, 4.50 and 5.02 after at tt, ss and ff. The `vco_lock` run took 38.5, 36.7 and 37.3 CPU seconds before and 45.3, 36.8 and 39.8 after. The machine was shared with other runs (load 7 to 8 on 8 cores), which accounts for most of these differences. The longer run adds 6 % to `vco_lock`, about 2 CPU seconds a corner.

## At the ss_cold crossing

The fit at ss, 1.71 V, -40 C with high passives (`python3 -m sampling_clock.crossings model ss_cold --start-run 6.4e-7`, block runs with the extracted ILFD) gives a judged bandwidth of 0.966 MHz, below the specification's 1 MHz, at the lowest segment (0.528 to 0.691 V, 54.8 MHz/V, 3.40 pF). With the lock point's 2.55 pF the same segment gives 0.982 MHz, so most of the miss comes from the gain that the longer slot reads. The earlier crossing run, with the 30 ns slot, gave 1.051 MHz. The segment reaches only 7 mV into the lock range (0.684 to 1.104 V), and its slope is taken as a gain of the range as every such segment is. The judged margin there is 55.03 degrees.

The lock time at this crossing could not be judged. The fit's ILFD lock range ends at 1.44 GHz (`doc/crossings.rst`), so the edge-by-edge loop does not settle within its eight windows.

We did not change the filter for this crossing, and no remedy is proposed here. The 0.966 MHz takes the segment's mean gain. The tuning curve flattens toward the low end of that segment. A part whose search ends on band 0 at ss 85 C (`doc/pll_ctrl.rst`) keeps that band when it cools, since the chip does not calibrate again while it stays locked, and locks at the low end, where the gain is lower and the bandwidth misses 1 MHz by more than this figure shows. That case was not run: `doc/crossings.rst` has calibrated cold, held hot only.
