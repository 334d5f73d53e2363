# Flow: CPU time of the routed run

The flow bench runs in every sign-off, so its CPU time counts against the sign-off's bar. The first complete run
(45 % utilisation, placement density 0.60, no cell padding, two threads) took 919 s of wall time and 1536 CPU-s on
a machine shared with ngspice runs. Almost all of it was routing:

| step | CPU-s |
|---|---|
| global routing, of which pin access | 351, 285 |
| detailed routing, of which pin access | 1013, 344 |
| everything else (synthesis to clock tree, final report, gate-level cases) | 172 |

Pin access runs twice, once before global routing (`pin_access` in the stock script) and again inside the
detailed router, and each took about 5 CPU-minutes for 204 unique cell placements. The router needed six
iterations, from 1366 violations after the first to none.

## Attempts

Each attempt changed one setting of the first run on the same shared machine. The 30 % run was made before the
clock ports got their input transition in the SDC, and the two stopped runs give no slack.

| attempt | pin access (global, detailed), CPU-s | router iterations, CPU-s | route result | slow setup, fast hold, ns |
|---|---|---|---|---|
| first run | 285, 344 | 653 | 0 violations | 1.216, 0.163 |
| `CORE_UTILIZATION = 30` | 290, not measured | 1405 violations after the first | run stopped there | repair after global routing started at -1.170 |
| `PLACE_DENSITY = 0.50` | 331, 306 | 572 for four iterations, 97 violations left | run stopped there | |
| one site of padding (`CELL_PAD_IN_SITES_*_PLACEMENT = 1`) | 193, 223 | 520 | 0 violations | 1.034, 0.170 |

Pin access with one thread, in a separate OpenROAD session on the clock-tree database of an earlier run, took
321 CPU-s and 7.0 minutes of wall time. The flow's own pin access on that database with two threads took 294 CPU-s
and 2.5 minutes, so two threads stay.

## Result

The padding is kept. It gives each cell a free site on either side, so that fewer neighbouring pins compete for
access points and the router starts from a cleaner placement. The run with it took 888 s of wall time and 1222
CPU-s (20.4 CPU-minutes). The utilisation stays at 45 %, because the larger die of the 30 % run was no easier to
route. The KLayout DRC of the final GDS, which the bench also runs, adds about 85 CPU-s.
