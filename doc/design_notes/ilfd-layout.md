# ilfd: the drawn cell

The ILFD is drawn in Magic by `layout/ilfd.tcl` (`make layout`, which writes `build/layout/ilfd.mag` and its cells). The script places the kit's devices through the kit's generators and wires them with painted boxes. DRC (Magic and the kit's KLayout deck), LVS (40 devices and 10 ports) and the capacitance-only extraction pass in `signoff run signoff/ilfd.toml --only drc,lvs,pex`.

| figure | value |
|---|---|
| `ilfd.area_um2` | 5178 |
| `ilfd.wiring_fF` | 483.5 (every extracted capacitor of the cell) |
| outline | 70.8 x 73.1 um |

## Floorplan

One slice holds one output: its head PMOS, ring inverter, latch inverter and tail NMOS in a column, the two gate-bias resistors either side of that column, and the two coupling MIMs below it. The slice is drawn once (`ilfd_slice`) and placed four times in a row, every other copy mirrored, so facing neighbours are always alike (tail MIM to tail MIM, head MIM to head MIM). From left to right the slices carry q0, q90, q270 and q180. Each stage's two outputs then share the row's centroid, so a linear gradient along the row moves both stages alike.

| row in the slice | device | fingers |
|---|---|---|
| 1 | head PMOS 36/0.15 | 12 x 3 um |
| 2 | ring PMOS 27/0.15 | 10 x 2.7 um |
| 3 | latch PMOS 13.5/0.15 | 6 x 2.25 um |
| channel | nine metal2 tracks: four phases, each between two VSS shields | |
| 4 | ring NMOS 4.5/0.15 | 2 x 2.25 um |
| 5 | latch NMOS 2.2/0.15 | 2 x 1.1 um |
| 6 | tail NMOS 7.5/0.15 | 4 x 1.875 um |
| rails | VSS, then the vbp and vbn tracks | |
| below | head MIM 10 x 10, the vco_p and vco_n buses, tail MIM 7 x 7 | |

The fingers are those of the schematic, 1.1 to 3 um, so no gate is longer than 3 um. Every device has an even number of fingers, so both outer stripes carry the same net and a mirrored slice is wired exactly as the slice it mirrors (`ilfd-even-fingers.md`). Every transistor has its own guard ring. The gates are strapped from both ends, because the generator puts the contacts of alternate fingers at opposite ends of the gates at 0.15 um length.

A dummy column at each end of the row repeats the six transistor rows at two fingers each, with every terminal on its own supply (VSS or vddc). LVS drops these shorted dummies. The same columns tie the channel's shields to VSS.

Inside a slice each net runs on one metal3 spine. The output spine and the two ring-input spines are 1.2 um apart. The phase tracks span the four slices, and each track carries exactly three vias, one at its own slice's output and one at each of the two gates it drives, so the four phase nets have equal length, equal vias and the same neighbours.

## Injection routes

The vco_p and vco_n buses run on metal5 along the whole row between the two MIM rows. The head MIM of every slice sits above the buses and the tail MIM below them, each one bus pitch plus 1 um from them. Each MIM's top plate leaves on a metal4 stub of the same length (6.8 um), which crosses both buses and takes a via4 to the one it belongs to. All eight routes from the buses to the injection gates are therefore alike in length and layers. Only the via4's place on the stub differs. The stage swap of `tests/faults/ilfd_stage_swap.patch` moves these vias, so the swapped schematic and layout still match in LVS. Built with `make netlists layout` and run on the extraction at tt, that fault reads `quad_error_deg` = 49.4.

The bottom plates reach the gates on the slice's two gate spines, which also take the bias resistors. The extraction shows how well the four slices match (`build/extracted/ilfd.spice` from `signoff extract signoff/ilfd.toml ilfd`, capacitance of each net to all others):

| net | extracted, fF |
|---|---|
| q0, q90, q180, q270 | 41.86, 41.84, 41.84, 41.84 |
| head gates (stage 1, stage 2) | 25.76, 25.84 |
| tail gates (all four) | 17.69 |
| head nodes | 19.91 each |
| tail nodes | 8.34 each |
| vco_p, vco_n | 47.49, 48.07 |
| vbp, vbn | 13.65, 17.89 |

The head gates of the two stages differ by 0.08 fF, beside their 206 fF MIMs.

![layout](../plots/ilfd_layout.png)

`doc/plots/ilfd_layout.png` is made by `doc/plots/layout_png.py` from the GDS that `signoff extract` writes.

## Failures met while drawing

- met1.6, metal1 area: the one-finger latch NMOS has a gate contact at each end, and the unused one was too small on its own. Both ends are now strapped.
- via.5a, met2.5, via2.4a and met3.4, contact enclosures: Magic's contact box is the cut with its smallest enclosure, so a bare contact lacks the directional enclosure. Each via is now drawn with metal pads around it.
- met2.2, metal2 notches between neighbouring via pads on 0.3 um straps. The straps are now 0.4 um, as wide as the via2 pads.
- capm.11, MIM to unrelated metal3 at 1.34 um, first between the tail MIM and the head MIM's bottom plate, later between the head MIM and the end of the VSS spine. The MIMs were moved apart, and the MIM rows lowered by 0.4 um.
- capm.2b_a in the kit's KLayout deck, 1.2 um from a bottom plate to other metal3, on the same VSS spine end. Fixed by the same move.
- LVS matched on every build. The planted fault `tests/faults/injection_width.patch` draws the head PMOS of the q0 slice alone at 6 fingers, in a second slice cell, and fails LVS on that device only with `XMcA is pfet_01v8 W=36 L=0.15 in the schematic and W=18 L=0.15 in the layout` (`signoff run signoff/ilfd.toml --only faults`).
- The first run of that fault, built over the unpatched `build/layout`, failed LVS on a varactor and the q0 head gate shorted to vddc instead. Magic loads a cell that is already on disk and draws over it, so the old q0 slice stayed under the new one. The script now deletes the old cells before it draws.

## The extraction in the ilfd bench

`signoff sim signoff/sampling_clock.toml ilfd --corner tt` with the ilfd cell taken from its layout (`parasitics = "c"`) and every other cell from its schematic:

| figure | schematic (README) | schematic, no wire loads | first floorplan | final floorplan |
|---|---|---|---|---|
| ring free-running at code 0, MHz | 348 | 369.7 | 223.7 | 241.1 |
| ring free-running at code 15, MHz | 967 | 1025.6 | 626.9 | 675.4 |
| `trim_step_min_mhz` (`trim_direction`, at least 1) | 30.6 | 32.8 | 20.1 | 21.7 |
| `trim_code` (`trim_reach`, 1 to 14) | 10 | 9 | 15 | 15 |
| `trim_code` over 16 samples (`trim_reach_mismatch`) | 8 to 11 | | 15 in every sample | 15 in every sample |
| `quad_error_deg` (`quadrature_corners`, at most 3) | 0.036 | 0.034 | 0.104 | 0.076 |
| `quad_error_deg`, worst of 16 samples (`quadrature`, at most 3) | 2.37 | | 2.15 | 2.77 |
| `duty_error_pct` (`duty`, at most 2) | 0.17 | 0.15 | 0.35 | 0.33 |
| `duty_error_pct`, worst of 16 samples (`duty_mismatch`, at most 2) | 0.72 | | 0.99 | 0.96 |
| lock range, input GHz | below 0.4 to 3.20 | below 0.4 to 3.29 | below 0.4 to 2.18 | below 0.4 to 2.37 |
| `vco_ghz`, the VCO driving the ring | | 1.4578 | 1.4487 | 1.4487 |
| phase nodes' wiring, fF each | 5 (estimate) | 0 | 51.3 | 41.9 |

The first column is the sign-off run of 8a5e627 in README.md, with the 5 fF wire estimates. The second is the same bench at tt alone (`--schematic --samples 0`) on the schematic from which those estimates were removed. The two extracted columns are runs of this layout at commit 372d2b4 (first floorplan) and 1e0e7ff (final floorplan), and the wiring figures come from `signoff extract` of the same layouts. Every sample run on the extraction ends its trim search at code 15, so its sample figures are taken at a trim that the search would not choose. The drawn cell also loads the tank more than the schematic did (48 fF of wiring on each bus against the 5 fF estimate), which lowers the VCO by 9 MHz in this bench against the schematic without wire loads.

Against the schematic without wire loads, the ring runs at 0.60 to 0.61 of its speed with the first floorplan and at 0.65 to 0.66 with the final one, inside the 0.45 to 0.8 that extracted rings show. The phase nodes carry the extra load. Their wiring went from the schematic's 5 fF estimate to 51.3 fF on the first floorplan, 21.0 fF of it to VSS along 98 um tracks between shields 0.4 um away. The final floorplan puts the two MIMs either side of the buses, which narrows the slice from 23.2 to 15.2 um. It also spreads the tracks to a 1.0 um pitch and the ring spines to 1.2 um, and it ends the phase tracks at the outer slices. The phase nodes then carry 41.9 fF: 12.8 fF to VSS, 9.1 fF to the head nodes, 11.3 fF to the other three phases, 4.0 fF to vddc and 2.5 fF to the tail nodes. The coupling to the head nodes comes mostly from the fingered devices, whose drain and source stripes alternate 0.25 um apart. Spreading the spines did not change it (7.18 fF to the own head node before, 7.19 fF after), while the coupling to the other phases fell from 13.7 to 11.3 fF.

With either floorplan the ring does not reach 720 MHz at code 14, so the trim search ends at code 15 and `trim_reach` and `trim_reach_mismatch` fail on the extraction. The sizes are final, so the layout is not adjusted further here. Recentring the trim (the ring's sizes or the DAC's range) against the extracted ring is open.
