# Design notes

One note a design failure met while the blocks were designed and the loop was closed, with its cause and fix. Every figure in these notes comes from the schematic netlists, or from the extraction of the drawn ILFD where the note says so (`ilfd-layout.md`, `ilfd-dac-range.md`, `ilfd-drawn-trim-reach.md`, `loop-extracted-ilfd.md`), simulated in ngspice with the kit's models at the corner that the note names, or from the model fitted to them where the note says so. Noise figures are estimates. Most notes name the deck that showed the failure (`benches/blocks/*.sp`, `benches/*.sp` or the loop script). Where a note speaks of a scratch run, that was a variant of the named deck made for the diagnosis, and it is not kept in the project. The notes on the logic's place and route (`flow-*.md`) take their figures from the reports and logs of the stock OpenROAD flow in the run that each names, timed with the sky130hd slow and fast Liberty files.
