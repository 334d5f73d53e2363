# ilfd: the drawn ring's trim does not reach 720 MHz at tt and ss

The first extraction of the drawn ILFD (layout commit 372d2b4, capacitance only) runs slower than its schematic, as an extracted ring is expected to. The bench `benches/ilfd_core.sp` makes the logic's 4-step trim search on it, with the tank at rest, and at tt and ss the search ends on the top code with the ring still below 720 MHz.

Free-running frequencies that the search measured (`signoff sim signoff/ilfd.toml ilfd_core`, kit models, ngspice, no mismatch). The schematic column is the schematic with its estimated wire loads, before the layout removed them (bench of commit 53eb029):

| corner | code 8, schematic | code 8, extracted | ratio | code 15, extracted | trim code, extracted |
|---|---|---|---|---|---|
| tt | 651.7 MHz | 420.0 MHz | 0.64 | 627.2 MHz | 15 |
| ss | 556.2 MHz | 346.5 MHz | 0.62 | 523.3 MHz | 15 |
| ff | 771.6 MHz | 514.3 MHz | 0.67 | 756.2 MHz (code 14 719.3 MHz) | 14 |

The drawn ring still locks at every corner. Injected at 1.44 GHz through 180 ohm at the VCO's swing, its four outputs are within 0.12 degrees of quadrature, so the row `ilfd_drawn_quadrature` is met. The shortfall bears on `trim_reach` (codes 1 to 14) instead: once the extraction replaces the schematic in the loop, the search at tt and ss would end on code 15, and the ring would free-run 93 MHz (tt) and 197 MHz (ss) below its injected frequency, which uses up part of the lock range.

A later floorplan (layout commit a9e77a8, with the MIMs either side of the bus pair) is a little faster, but the search still ends on code 15 at tt and ss (bench of commit 46b9e4c, which counted the free-running ring over 8 to 24 ns and judged 24 output cycles):

| corner | code 8 | code 15 | trim code | quad_error_deg |
|---|---|---|---|---|
| tt | 452.4 MHz | 675.4 MHz | 15 | 0.084 |
| ss | 372.9 MHz | 563.4 MHz | 15 | 0.091 |
| ff | 554.6 MHz | 775.6 MHz (code 13 734.6 MHz) | 13 | 0.109 |

The ring and its ladder are not changed here. A fix has to speed the drawn ring up by about 1.3 to 1.4 times at ss, or move the ladder's range up, and then be checked on the extraction with the same bench.

The ladder's range has since been moved up for the drawn ring (`ilfd-dac-range.md`), with the ring and its layout as drawn. On the extraction the ilfd bench (`signoff sim signoff/sampling_clock.toml ilfd`) now trims at code 7 at tt (745.4 MHz at code 8, 1014.3 MHz at code 15), code 11 at ss and code 4 at ff, and at codes 6 to 9 over the 16 samples at tt, so `trim_reach` and `trim_reach_mismatch` are met. The ilfd_core bench on the same extraction trims at codes 7, 11 and 4.
