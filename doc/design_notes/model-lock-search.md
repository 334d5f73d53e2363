# Model fit: lock range search of the ILFD

The model takes the ILFD's lock range at its input from injected runs at the lock trim (`blocks.lock_runs`). After the 1.44 GHz run, which also gives the divider delay, the range was found by a two-step bisection on each side: 0.92 GHz and then 0.66 or 1.18 GHz below, 2.32 GHz and then 1.88 or 2.76 GHz above. Each run lasted 36 cycles of the ring at 50 time steps a cycle of the input, and kept the tank, the ring and the five divider nodes. These four runs took about 15 k time points and 20 CPU seconds at every corner.

## Change

- **Low side, lowest point first.** The low side now tries the points that the bisection can reach from the bottom up (0.66, 0.92, 1.18 GHz) and stops at the first one that locks. The bisection already takes the range as one interval, so under the same assumption the first point that locks is the bisection's answer, with the same resolution. The high side keeps its bisection. The test also reads a ring that divides by four as locked, so a search from the top could stop on such a point above a gap that the bisection steps over.
- **Step.** The search runs take 25 time steps a cycle of the input, which is 50 a cycle of `q0`, the only node they read. The 1.44 GHz run keeps 50 a cycle of the input, since it times the divider stages.
- **Saved vectors.** The search runs keep only `q0` and `q180`.

`tests/test_blocks.py` checks that the search gives the bisection's answer and resolution for every place of the two edges, and how many runs each case takes.

## Margins of the verdict

A run reads as locked when the mean phase of `q0` against the input, over two windows of eight ring cycles, has a length above 0.9995 in each and the two agree within 0.9994. The runs below (`build/cost3/exp/lock_C`) were made outside sign-off with the header and cells of the `main_C` runs, at their lock trims (7, 11 and 4 at tt, ss and ff). The three numbers are the two lengths and their agreement, and the verdict did not change with the step at any of the 18 points.

| corner | input | 50 steps an input cycle | 25 steps an input cycle |
|---|---|---|---|
| tt | 0.66, 0.92, 1.18, 1.88 GHz | locked, all three at 1.000000 | locked, 0.999999 or more |
| tt | 2.32, 2.76 GHz | 11 and 9 edges, free | the same |
| ss | 0.66 GHz | free (0.0709, 0.0507, 0.2118) | free (0.0672, 0.1489, 0.3836) |
| ss | 0.92, 1.18 GHz | locked, 1.000000 | locked, 1.000000 |
| ss | 1.88 GHz | locked (0.999999, 0.999999, 0.999989) | locked (0.999998, 0.999999, 0.999987) |
| ss | 2.32, 2.76 GHz | 10 and 8 edges, free | the same |
| ff | 0.66 to 2.32 GHz | locked, 0.999999 or more | locked, 0.999999 or more |
| ff | 2.76 GHz | 9 edges, free | the same |

A search run takes 2000 to 2900 time points at 25 steps a cycle, against 3600 to 4200 at 50.

## Results

Whole model bench, `signoff sim signoff/sampling_clock.toml model --corner C --out build/cost3/NAME`, before (`main_C`, the code of 8313bd8) and after (`cand1_C`). Both read the same range at every corner, so every printed figure is the same to every digit (`model-bench-cost.md`).

| corner | range, GHz | runs before | runs after | time points before | time points after |
|---|---|---|---|---|---|
| tt | 0.66 to 1.88 | 1440, 0.92, 2.32, 0.66, 1.88 | 1440, 0.66, 2.32, 1.88 | 19.1 k | 10.5 k |
| ss | 0.92 to 1.88 | 1440, 0.92, 2.32, 0.66, 1.88 | 1440, 0.66, 0.92, 2.32, 1.88 | 18.8 k | 12.6 k |
| ff | 0.66 to 2.32 | 1440, 0.92, 2.32, 0.66, 2.76 | 1440, 0.66, 2.32, 2.76 | 19.5 k | 10.8 k |

The search runs took 22.3, 18.5 and 21.3 CPU seconds before and 11.6, 14.8 and 11.9 after at tt, ss and ff, on a machine shared with other runs (load 4 to 11), so the time points are the better measure.
