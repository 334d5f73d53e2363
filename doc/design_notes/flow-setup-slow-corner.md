# Flow: setup at the slow corner in the ref domain

At the slow corner (`sky130_fd_sc_hd__ss_100C_1v60` with the 5 % late derate) the longest paths of `pll_ctrl`
fill most of the 22.22 ns reference period. They start at the Gray synchroniser, pass the serial Gray-to-binary
chain, the difference `fb_seen - fb_seen_last`, the slip sum and its clamp, and end in the sequencer's registers
(`timer`, `cause`, `slip_events`, `state`).

## What was seen

In the first run (45 % utilisation) the timing repair after global routing started from a worst setup slack of
-1.225 ns on 30 endpoints, with the global router's parasitics. The flow's own repair (15 cells sized up, 4 buffers,
8 pin swaps) ended at +0.007 ns. After detailed routing the extraction gave +1.216 ns at the slow corner and
+4.176 ns at the fast corner. A run at 30 % utilisation started its repair at -1.170 ns, so the larger die did not
relieve these paths.

With one site of cell padding, as the flow now runs (commit `78c2947`), the repair in the floorplan started at
-1.731 ns on 32 endpoints before any wire, the one after global routing at -1.555 ns on 34 endpoints and ended at
+0.027 ns, and the extraction gave +1.034 ns at the slow corner and +4.183 ns at the fast one.

## Fix

None in the RTL. The stock flow closes the paths with its own repair, and the routed figures are positive at both
corners. A later change that lengthens this chain (a wider counter or another term in the slip) will need a
register between the synchroniser and the slip arithmetic, which moves the slip one cycle later and must then be
run through the logic bench.
