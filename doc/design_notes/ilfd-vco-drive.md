# ilfd: quadrature and duty judged on an ideal sine drive

benches/ilfd.sp judged quadrature and duty on a ring driven by two sines of 0.3 V a side around 0.8 V, through 180 ohm. Neither number came from the VCO. The transistor VCO at the loop's preset band, with vctrl at the pump's preset, swings about 0.51 to 0.53 V a side around 0.59 to 0.64 V (table below), so the sines drove the ring with little more than half the real injection.

The deck now contains the loop's own VCO drive: the vco cell with its bias cell, the pi-model coil, the filter on vctrl held at the pump's preset through a res_high_po resistor, and the pump's reference diode on icp, connected as in spice/sampling_clock.spice. The band is one parameter (`band`), chosen from the supply so that it follows the loop presets (3 at tt, 2 at ss, 5 at ff). The tank starts from its operating point and a 0.1 pC kick. Its swing has grown by 15 ns, and the outputs are written from 60 to 96 ns, which holds 25 output cycles. Over that window the swing still drifts by under 1 % (ss, a scratch copy of the deck that wrote the whole run).

The ring input is a plain wire (1 milliohm) to the tank during that run. For the free-running runs and the lock search the control section opens it (1 Tohm) and connects the sines through 180 ohm instead, with the VCO's supply off. The sines then use the common mode measured on the tank, and a first run at 1.44 GHz scales their amplitude so that the ring's input swings as far as the VCO drove it.

Results of `signoff sim` of the ilfd bench with the final cells (schematic, kit models, ngspice, no mismatch):

| corner | band | VCO (GHz) | swing a side (V) | common mode (V) | locked on the VCO | lock range on sines (GHz in) |
|---|---|---|---|---|---|---|
| tt | 3 | 1.446 | 0.53 | 0.62 | yes | below 0.4 to 3.11 |
| ss | 2 | 1.425 | 0.51 | 0.64 | yes | below 0.4 to 2.64 |
| ff | 5 | 1.440 | 0.53 | 0.59 | yes | below 0.4 to 3.57 |

The lock search tries 0.4 GHz first, and a low edge beyond it is printed as `lock_low_below_ghz`. The larger swing makes the injection much stronger than the old sines did, so the one-sided range of 300 MHz at the output (0.84 to 2.04 GHz in) holds at every corner with a wide margin.

## Run time

The 16 mismatch samples need only the trim code and the VCO run. The kit's mismatch switch (`MC_MM_SWITCH`) is 1 in a sample run and 0 in a corner run, and the deck reads it through a source. A sample run makes the logic's 4-step trim search plus at most two more codes, then the VCO run, and skips the full trim table and the lock search.

| run | CPU time |
|---|---|
| tt corner | 2.9 min |
| ss corner | 2.8 min |
| ff corner | 3.3 min |
| 16 samples at tt, two at a time on a shared machine | 14.8 min in all (48 to 60 s each) |
| total | 23.8 min |
