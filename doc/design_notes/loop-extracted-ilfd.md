# Loop with the drawn ILFD: operating point and run time

Two things broke when the loop deck took the extraction of the drawn ILFD in place of its schematic. Both were traced with op-only runs of the loop deck (the deck that `sampling_clock/loop.py` writes, cut after a 20 ps transient) and a 150 ns start of the whole loop at tt, with the extraction of layout 122693b from `signoff extract signoff/ilfd.toml ilfd` and the trim DAC of main at the time.

## Operating point

With the VCO off, the ring has no stable DC state, and the operating point is found with the ring balanced. On the schematic the default gmin and source stepping found it at tt and ss, and ff needed `gminsteps=50 srcsteps=50`. With the extraction:

| options | tt | ss | ff |
|---|---|---|---|
| default stepping | found | failed, then ngspice's transient method ran past the 500 s limit | found |
| `gminsteps=50 srcsteps=50` | | failed (transient method) | failed (transient method) |
| `rshunt=1e12` | found | found | failed |
| `gmin` 1e-11 or 1e-10 with 50 steps | | | failed |
| ring outputs held apart by `.ic` (q0 and q90 at 1.2 V, q180 and q270 at 0.3 V), default stepping | found | found | found |

The failures in source stepping named `xdut.xvco.vtop` and `xdut.xbias.vtd`, which float while `vco_en` is low, but holding those with `.ic` or `.nodeset` did not help at ff. Holding the ring's outputs apart did, at every corner. The deck now holds them while the operating point is found and releases them at the start, which also starts the ring from a skewed state. The per-corner stepping options are gone.

ngspice's transient method, the last fallback, steps 100 ns at a time for 10 us by default and ran for more than 8 minutes without an answer. The deck now sets `optran 1 1 1 1n 200n 0`: the same three stepping methods first, then 200 ns at 1 ns steps, so a failed operating point costs seconds. A start from such a state is still judged by the start checks of the loop bench, which refuse a feedback period that still moves when the pump comes on.

## Run time

Magic writes every finger as its own device, so the drawn ILFD has 152 transistor instances where its schematic has 20 (dummies included). The 150 ns start of the loop at tt took 157 CPU-seconds with the extraction against 88 with the same extraction after merging parallel fingers, run side by side. The schematic took 136 and 114 CPU-seconds in two other runs at other loads.

`sampling_clock/fingers.py` merges fingers that share gate, body, width, length and both channel nets into one device of `nf` fingers, with the drain and source diffusion of each net summed. The kit's models bin by finger width, so the merged device is evaluated on the same bin. The loop and model benches apply it to the sign-off netlist they include. On the `ilfd_core` deck at tt (extraction of 122693b), the merged netlist read:

| figure | extraction as written | merged |
|---|---|---|
| ring at code 8, MHz | 452.694 | 452.745 |
| ring at code 15, MHz | 675.806 | 675.937 |
| `quad_error_deg` | 0.0836 | 0.0894 |
| `duty_error_pct` | 2.8447 | 2.8452 |
| CPU-seconds | 65.7 | 31.5 |

The frequencies agree within 0.02 %, and the quadrature moves by 0.006 degrees, which is the bench's own drift between its two half-windows (`quad_drift_deg` = 0.0065). The deck benches (`vco`, `ilfd`, `ilfd_core`) include the sign-off netlist through sign-off itself and still simulate every finger.
