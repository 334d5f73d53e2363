# Stage-swap fault on the ilfd_core bench

The stage-swap fault (`tests/faults/ilfd_stage_swap.patch`) sends the q90/q270 stage's injection from the wrong side of the tank, in the schematic and in the layout script alike. It was aimed at `quadrature_corners` in `signoff/sampling_clock.toml`, so it reran the whole ilfd bench at three corners (5.6 CPU-minutes in the clean-clone run of dd1ebb4). It now runs in `signoff/ilfd.toml` against `ilfd_drawn_quadrature`, whose `ilfd_core` bench drives the extracted ILFD alone from the tank's sines and takes about half a minute a corner. The fault still needs `make netlists layout`, and the patch is unchanged.

## The bench gave no figure under the fault

We applied the patch with `git apply` to a scratch copy of this branch, ran `make netlists layout` there and then `signoff sim signoff/ilfd.toml ilfd_core --corner C` (runs `fault_core_tt`, `fault_core_ss`, `fault_core_ff`). The swapped ring never locked to its input. At tt and ff the deck stopped on "the ring did not lock to the input", and at ss the ring ran slower than the input, so q0 had 20 rises where the window needs 21 and the deck stopped on "too few ring edges". The row was left "not measured" at every corner. signoff counts a run that ends this way as a crash, and a crash is not a catch, which is the failure that `ilfd-post-stage-swap.md` records for the ilfd bench.

## Change

- `benches/ilfd_core.sp` reads the spacing and duty of a ring that has not locked, and no longer quits on it. A ring slower than the input is read over the whole q0 cycles that its window holds, all but the last, and at least 8. The deck still quits when an output gives too few edges, and when a locked ring still drifts after 90 cycles of settling.
- A project row in `signoff/ilfd.toml`, `ilfd_drawn_lock`, needs `ilfd_core.locked` to be 1. An unlocked ring with even spacing would otherwise pass the quadrature row, so this row keeps the old refusal of an unlocked ring.
- The bench lists `edge` in `may_fail`, since the q0 count of a slow ring ends on a failed `meas`. Every `edge` is preset to -1 and tested, as before.
- `tests/test_ilfd_core.py`: the ring 20 MHz off its input now prints `locked = 0` and its figures, and a slow reversed ring is read over 17 cycles at 180 degrees.

A locked ring takes the same path as before, so its figures do not move. Runs of the previous deck (`core_main_*`) and of the new one (`core_new_*`), extracted ILFD, no fault, each in `build/cost3/` of the copy that made it:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `trim_code` | 7 | 7 | 11 | 11 | 3 | 3 |
| `locked` | 1 | 1 | 1 | 1 | 1 | 1 |
| `settle_cycles` | 30 | 30 | 30 | 30 | 30 | 30 |
| `quad_drift_deg` | 0.0077113 | 0.0077113 | 0.035446 | 0.035446 | 0.0047948 | 0.0047948 |
| `quad_error_deg` | 0.086183 | 0.086183 | 0.083592 | 0.083592 | 0.11016 | 0.11016 |
| `duty_error_pct` | 3.1042 | 3.1042 | 5.0353 | 5.0353 | 1.6058 | 1.6058 |
| CPU s | 25.1 | 25.4 | 23.7 | 24.0 | 26.5 | 26.8 |

## Under the fault

With the new deck in the scratch copy (`fault3_core_tt`, `fault4_core_ss`, `fault3_core_ff`) both rows fail at every corner:

| corner | `locked` | cycles read | `quad_error_deg` | `duty_error_pct` | CPU s |
|---|---|---|---|---|---|
| tt | 0 | 20 | 60.17 | 13.71 | 46.5 |
| ss | 0 | 18 | 46.65 | 10.48 | 44.7 |
| ff | 0 | 20 | 112.2 | 8.42 | 51.5 |

An unlocked ring takes both injected runs (30 and 90 cycles of settling), so a faulted corner costs about twice a clean one. The three together take about 2.4 CPU-minutes here, against the 5.6 that the ilfd bench took at three corners.
