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

## Stage reports, placement and synthesis settings

A later pass looked for CPU time that no row needs, using only variables that the stock flow documents. Every
run below was made with `/usr/bin/time -v python3 flow/run.py` (two threads) on the 8-core machine while other
ngspice runs shared it, and its folder is under `build/cost3/`. The load average is given at the start and end of
each run. Because CPU time grows with the load, the load-independent comparison is the routed result itself: the
unique cell placements seen by pin access, the router's violation count after each iteration and the figures.

### Stage metrics and IR drop (kept)

The flow writes a metrics report after floorplan, each placement step, clock tree, global routing and the final
step, and the final step also runs a static IR drop analysis of VDD and VSS and saves its image. The bench reads
none of these. `SKIP_REPORT_METRICS = 1` turns the stage reports off, and empty `PWR_NETS_VOLTAGES` and
`GND_NETS_VOLTAGES` skip the IR drop analysis. The extraction, the SPEF and the corner slack hook of the final step
still run.

We ran the old and new settings twice, back to back. The routed netlist and DEF are identical, the router went
through the same seven iterations with the same counts, and every figure is unchanged.

| run | load | synthesis to clock tree | global routing (pin access) | detailed routing (pin access, iterations) | final report | KLayout DRC | bench, CPU-s | wall, s |
|---|---|---|---|---|---|---|---|---|
| `flow-before` | 0.3 to 5.1 | 45.4 | 88.2 (72) | 307.1 (81, 217) | 7.9 | 32.3 | 510.7 | 331 |
| `flow-reports` | 4.4 to 6.7 | 32.0 | 82.4 (70) | 292.1 (71, 212) | 4.9 | 31.2 | 471.2 | 304 |
| `flow-before2` | 3.2 to 3.2 | 38.3 | 84.1 (69) | 284.7 (70, 206) | 7.6 | 29.4 | 472.1 | 298 |
| `flow-reports2` | 1.8 to 6.0 | 31.0 | 85.1 (71) | 290.4 (71, 209) | 5.2 | 33.1 | 473.1 | 299 |

| figure | `flow-before`, `flow-before2` | `flow-reports`, `flow-reports2` |
|---|---|---|
| setup slack, slow and fast, ns | 1.264, 4.075 | 1.264, 4.075 |
| hold slack, slow and fast, ns | 0.370, 0.161 | 0.370, 0.161 |
| router, antenna and KLayout DRC violations | 0, 0, 0 | 0, 0, 0 |
| router violations after each iteration | 1195, 510, 475, 57, 5, 1, 0 | 1195, 510, 475, 57, 5, 1, 0 |
| gate-level cases on `1_2_yosys.v` and `6_final.v` | 6 pass, lock at 36.86 us | 6 pass, lock at 36.86 us |

The settings save about 7 to 13 CPU-s before routing and 2.5 to 3 CPU-s in the final report, 10 to 16 CPU-s in
all. That is 2 to 3 % of the bench and smaller than the spread of the routing steps between runs, so the second
pair shows no difference in the total. They are kept because they change no result.

### Placement and synthesis (not kept)

Each attempt changed one setting from those of `flow-reports`.

| attempt | run, load | unique placements (global, detailed routing) | pin access CPU-s | router violations after each iteration | router CPU-s | bench CPU-s | slow setup, fast hold, ns |
|---|---|---|---|---|---|---|---|
| none | `flow-reports`, 4.4 to 6.7 | 199, 203 | 70, 71 | 1195, 510, 475, 57, 5, 1, 0 | 212 | 471 | 1.264, 0.161 |
| `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2` | `flow-pad2`, 4.9 to 9.9 | 197, 207 | 78, 84 | 1525, 798, 660, 128, 8, 0 | 287 | stopped in the final report | none |
| `PLACE_DENSITY = 0.70` | `flow-density70`, 9.8 to 8.8 | 195, 203 | 71, 69 | 1268, 566, 543, 114, 7, 0 | 244 | 515 | 1.312, 0.117 |
| `ABC_AREA = 1` | `flow-abcarea`, 7.4 to 3.7 | 124, 138 | 44, 56 | 1217, 738, 568, 69, 0 | 254 | 490 | 0.803, 0.148 |

- A second site of padding in detailed placement left the number of unique placements as it was and gave the
  router more violations in every iteration. The run was stopped after routing had reached 0 violations, so it
  gave no slack.
- A placement density of 0.70 routed no better than 0.60, and its hold slack at the fast corner fell to 0.117 ns.
- Area mapping in synthesis uses fewer cell types, which cut pin access by about a third. The router needed more
  CPU for its first iterations, so the bench saved nothing, and the setup slack at the slow corner fell from 1.264
  to 0.803 ns.

### Not tried

- Both pin access passes stay. The global routing step calls `pin_access` unconditionally, and the detailed router
  repeats it on the placement that the repair after global routing has changed (199 unique placements before, 203
  after). No flow variable skips either pass. `DETAILED_ROUTE_ARGS` could pass `-no_pin_access`, but the flow
  documents it for debugging and it replaces the router's default arguments, and the cells added by the repair
  would have no access points.
- The KLayout DRC of the final GDS (about 30 CPU-s) gives part of `logic_route`, and the gate-level cases (about
  25 CPU-s) fail the bench when a netlist misbehaves, so both stay.
- The final step saves layout images whenever OpenROAD is built with its GUI, which this one is. No variable turns
  that off, and it takes a few seconds.

### Result

The bench runs at about 470 CPU-s and 300 s of wall time on this machine at a load of 2 to 6, about 9 yardsticks
at the 52.9 s yardstick of the idle machine (not measured again for these runs). Almost all of it is still pin
access (about 140 CPU-s) and the router's iterations (about 210 CPU-s).
