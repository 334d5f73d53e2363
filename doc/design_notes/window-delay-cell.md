# window: choice of the phase-window delay cell

The two cells behind `ref_late` and `fb_late` are identical copies of `late_delay` (xschem/late_delay.sch), paired in `spice/phase_window.spice`. Each is an input inverter, an RC of the kit's high-resistance poly and a MIM capacitor, and three inverters. The input inverter has a strong pull-down, so it switches well inside the vddc swing of `fb` as well as the full swing of `ref`. The RC node `b` falls exponentially on a rising input, and the long-gate inverter M3/M4 squares it up at about 0.75 V. Two short inverters give a full VDD edge to the flop clock pin.

We chose the RC over a current-starved chain because it needs no bias input and keeps the subcircuit's six ports. Its spread over the corners is the sum of the poly sheet (about 14 %) and the MIM capacitance (about 11 %), and these track the transistor corner in the same direction. That still fits the 0.7 to 1.4 ns range with a 1 ns target. A starved chain biased from a poly resistor would carry the same resistor spread and add the transistor spread on top.

## Results

Schematic, `benches/window.sp` through `signoff sim`, 10 ps time step. Each cell clocks a `sky130_fd_sc_hd__dfxtp_1` through an estimated 10 fF of route. The figures are read on the last two reference edges at nominal VDD, after a 50 mV supply step, and the two edges must agree within 2 ps.

| Corner | ref delay (ns) | fb delay (ns) | Skew (ps) | Supply sensitivity (ps per 10 mV) | Current, both cells (uA) |
|---|---|---|---|---|---|
| tt | 0.966 | 0.990 | -23.6 | -7.1 | 21.8 |
| ss | 1.197 | 1.231 | -33.3 | -8.8 | 22.5 |
| ff | 0.763 | 0.779 | -15.9 | -5.7 | 21.1 |

Over 16 mismatch samples at tt the skew runs from -34.8 to -12.4 ps (sigma 5.8 ps) and the delay from 0.983 to 0.997 ns.

The current is almost all the charge of `b` and the crowbar current of M3/M4 on the slow edge. Between edges the pair draws about 20 nA at tt. A negative supply sensitivity means the delay shortens as VDD rises. Both cells share VDD, so supply ripple moves the window far less than it moves each delay.

The bench drives `fb` from a TSPC-like output stage on a 1.56 V (tt) vddc source, because the vddc block alone floats to VDD without the ILFD load. The fb edge in the bench is slower than in the loop bench, which makes the skew figures pessimistic.

The crossings (ss at -40 C, ff at 85 C) were not run, and the cells are not drawn. The area estimate per cell is about 150 um2: 27 um2 of MIM, 38 um2 of resistor body with its heads, and eight transistors with 0.15 to 0.5 um gates.
