# window: choice of the phase-window delay cell

The two cells behind `ref_late` and `fb_late` are identical copies of `late_delay` (xschem/late_delay.sch), paired in `spice/phase_window.spice`. Each is three inverters, an RC of the kit's high-resistance poly and a MIM capacitor, and three more inverters. The first inverter has a low-Vt pull-down and a weak pull-up, which puts its threshold near 0.63 V, inside the vddc swing of `fb` as well as the full swing of `ref`. The third inverter drives the RC. Its node `b` falls exponentially on a rising input, and the long-gate inverter M7/M8 squares it up at about 0.75 V. Two more inverters give a full VDD edge to the flop clock pin.

We chose the RC over a current-starved chain because it needs no bias input and keeps the subcircuit's six ports. Its spread over the corners is the sum of the poly sheet (about 14 %) and the MIM capacitance (about 11 %), and these track the transistor corner in the same direction. That still fits the 0.7 to 1.4 ns range with a 1 ns target. A starved chain biased from a poly resistor would carry the same resistor spread and add the transistor spread on top.

## Results

Schematic, `benches/window.sp` through `signoff sim`, 10 ps time step. Each cell clocks a `sky130_fd_sc_hd__dfxtp_1` through an estimated 10 fF of route. The figures are read on the last two reference edges at nominal VDD, after a 50 mV supply step, and the two edges must agree within 2 ps.

| Corner | ref delay (ns) | fb delay (ns) | Skew (ps) | Supply sensitivity (ps per 10 mV) | Current, both cells (uA) |
|---|---|---|---|---|---|
| tt | 1.002 | 1.009 | -7.4 | -7.7 | 23.8 |
| ss | 1.246 | 1.261 | -15.4 | -9.7 | 24.4 |
| ff | 0.794 | 0.796 | -1.9 | -6.1 | 23.3 |

Over 16 mismatch samples at tt the skew runs from -21.6 to -0.6 ps (sigma 5.8 ps) and the delay from 1.007 to 1.018 ns.

The current is almost all the charge of `b` and the crowbar current of M7/M8 on the slow edge. Between edges the pair draws about 10 nA at tt. A negative supply sensitivity means the delay shortens as VDD rises. Both cells share VDD, so supply ripple moves the window far less than it moves each delay.

The bench drives `fb` from a TSPC-like output stage on a 1.56 V (tt) vddc source, because the vddc block alone floats to VDD without the ILFD load. Its fb edge takes 204, 232 and 193 ps at tt, ss and ff, against 217, 258 and 198 ps in the loop bench.

The crossings (ss at -40 C, ff at 85 C) were not run, and the cells are not drawn. The area estimate per cell is about 150 um2: 27 um2 of MIM, about 45 um2 of resistor with its heads, and twelve transistors with 8.3 um2 of gate in all.
