# model: CPU time of the supply, noise and band-sweep runs

The `model` bench fits the model from block runs, then adds the supply runs of `supply.sensitivities` at every corner and the noise runs of `noise.sources` at tt. In the clean-clone sign-off run it took 11.9, 8.5 and 8.7 CPU-minutes at tt, ss and ff, and the filter-resistor fault reruns it at all three corners. The budget for the bench is 8 CPU-minutes at tt and 6 at ss and ff.

## What was seen

The file times of that run put most of the tt bench in four transients: `supply_edges` 203 s, `noise_kick` 115 s, `vco_sweep` 103 s and `noise_rail` 71 s. The same bench on this machine with fewer runs beside it took 5.21, 3.85 and 4.65 CPU-minutes (`/tmp/runs/mcpu/orig_{tt,ss,ff}`, code before the change), so the sign-off's load inflates the CPU time by 1.9 to 2.3 times. CPU times depend on what else runs, so the table of single transients below pairs each old deck with its new one, run side by side.

The runs were longer than their figures need:

- The edge run waited 60 ns and judged 2.5 ripple periods at 200 steps a cycle.
- The kicks started at 130 ns, 12 cycles apart, because two straight lines through the edges read the frequency drift of the start as part of each step.
- The rail run started its ripple at 40 ns and judged 3 periods at 200 steps a cycle, for a term of 0.002 ps in the jitter.
- ngspice kept every node voltage and branch current of each transient, where only the written ones are used. Saving only those cut the edge run by 11 % at tt and the sweep by 3 %.

## Changes

| run | before | after |
|---|---|---|
| `supply_edges` | 200 steps a cycle, 60 ns, 2.5 periods | 100 steps a cycle, 40 ns, 2.1 periods |
| `supply_vco` | 50 steps a cycle, 30 ns, 2.5 periods | the same |
| `noise_kick` | first kick at 130 ns, 12 cycles apart, two straight lines a kick | first kick at 80 ns, 10 cycles apart, one quadratic with a step a kick |
| `noise_rail` | 200 steps a cycle, ripple from 40 ns, 3 periods | 100 steps a cycle, ripple from 30 ns, 2.2 periods |
| `vco_sweep` | 30 ns a slot | 24 ns after a band step, 30 ns after a level step, 60 ns for the first |

Every one of these transients now saves only the vectors it writes. The settle tests are unchanged: the 2 ps a period drift limit of the edges and the 0.1 % move between the last two windows of a sweep slot.

The quadratic fit of the kicks has four unknowns (phase, frequency, drift and the step), and each side of a kick still has at least 4 edges. A pytest case with the frequency falling by 15 kHz/ns, as the tt run does at 120 ns, reads every step within 0.02 mrad, where the two lines are off by more than 1 mrad.

## Checks of each cut

- **Edge run, step.** The same 40 ns and 2.1 periods read a worst edge of 1.548 ps at 200 steps a cycle and 1.555 ps at 100 at tt, and 2.000 and 2.004 ps at ss (`/tmp/runs/mcpu/se_*`). At 50 steps a cycle they read 1.582 and 2.074 ps, 2.2 and 3.7 % off, so we stopped at 100.
- **Edge run, window.** Cut from the long run of the sign-off, the worst edge at tt reads 1.541 ps for 60 ns and 2.5 periods and 1.548 ps for 40 ns and 2.1 periods. Starting at 30 ns moved it 1.8 % at tt and 2.4 % at ss, so we kept 40 ns. The drift stays near 0.4 ps a period.
- **Twin run.** The pushing moved by up to 6.5 % at tt when its window was cut to 2.1 or 2.25 periods, or its start to 20 ns, so the twins keep 30 ns and 2.5 periods.
- **Kicks.** With the quadratic fit, the first kick at 100 ns with 12 cycles between kicks gives 0.910 ps and at 80 ns with 10 cycles 0.908 ps, against 0.903 ps from the old run. The same fit applied to that old run gives 0.909 ps. At 100 steps a cycle a0 moved by 7 % and the VCO term by 3 %, so the kicks keep 200 steps a cycle.
- **Rail run.** The worst edge sensitivity reads 468.3 ps/V for the old run and 467.8 ps/V for the new timing, and 467.7 ps/V at 100 steps a cycle.
- **Sweep.** The shorter band-step slots move no band by more than 190 ppm at tt or ss (`/tmp/runs/mcpu/sw_{tt,ss}`). The largest move between the last two windows of a slot is 0.67, 0.56 and 0.70 of the limit at tt, ss and ff before, and 0.66, 0.54 and 0.69 after, and it comes after a level step. After a band step it rises from 0.30 to 0.40 of the limit at most.
- **Device bypass.** `.options bypass=1` cut the edge deck by a quarter, but the model then read 3562 ps of jitter and 1.27 ps for the edges at tt (`/tmp/runs/mcpu/new2_tt`), so it is not used.

## Results

Runs of `signoff sim signoff/sampling_clock.toml model --corner C` before (`/tmp/runs/mcpu/orig_C`) and after (`/tmp/runs/mcpu/new3_C`) the change. All figures are model figures from schematic block runs, and the jitter is an estimate.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `bandwidth_mhz` | 1.716 | 1.716 | 1.851 | 1.853 | 1.803 | 1.807 |
| `phase_margin_deg` | 51.20 | 51.20 | 51.31 | 51.28 | 52.17 | 52.17 |
| `lock_time_us` | 35.11 | 35.18 | 34.33 | 34.40 | 34.44 | 34.38 |
| `supply_dj_pp_ps` | 4.225 | 4.239 | 7.770 | 7.764 | 3.256 | 3.286 |
| VCO part, ps pp | 2.684 | 2.684 | 5.760 | 5.760 | 1.953 | 1.955 |
| edge part, ps pp | 1.541 | 1.555 | 2.010 | 2.004 | 1.303 | 1.332 |
| `jitter_rms_ps` (estimate) | 0.903 | 0.908 | | | | |
| `kvco_mhz_per_v` | 75.50 | 75.50 | 82.70 | 82.77 | 76.97 | 77.18 |
| `vctrl_cap_pf` | 2.942 | 2.942 | 2.417 | 2.420 | 2.835 | 2.832 |
| edge drift, ps a period (2 at most) | 0.43 | 0.41 | 0.52 | 0.47 | 0.29 | 0.21 |
| CPU minutes of the bench | 5.21 | 3.83 | 3.85 | 2.81 | 4.65 | 3.47 |

The edge part at ff moves 2.2 %, of which 1.6 % comes from the shorter window, since the same cut of the old run reads 1.324 ps. At ff the figure moves by about 1.5 % either way with the window start, so this is within the reading's own spread.

CPU seconds of each transient at tt, with the old and the new deck run side by side (`/tmp/runs/mcpu/pair_*`):

| run | before | after |
|---|---|---|
| `supply_edges` | 82.5 | 34.6 |
| `supply_vco` | 23.9 | 23.0 |
| `noise_kick` | 40.8 | 28.8 |
| `noise_rail` | 28.2 | 11.1 |
| `vco_sweep` | 34.8 | 28.0 |

## Still open

The bench now takes 0.73 to 0.75 of its old CPU time at every corner. Scaled by the same load as the clean-clone run, that is about 8.7, 6.2 and 6.5 CPU-minutes at tt, ss and ff, above the 8 and 6 of the budget. We tried three further cuts and dropped each because a figure moved: 50 steps a cycle in the edge run, 100 steps a cycle in the kick run, and a shorter twin window. Device bypass was dropped as well. The block runs that set the other parameters (`pump`, `ring`, the lock runs, `vco_lock` and `vco_start`) take about 88 s of the 230 s at tt and were not changed here.
