# ilfd: mirrored slices with odd finger counts

The four slices of the drawn ILFD alternate in orientation, so the two outputs of a stage (q0 and q180, q90 and q270) are mirror images of each other. The ring PMOS (9 fingers), latch PMOS (5), tail NMOS (3) and latch NMOS (1) had odd finger counts. With an odd count the first stripe of a device carries the even net and the last the odd net, so mirroring puts the source where the other half has its drain. The two halves of a stage then differ in every effect that depends on the direction of the current, which neither the models nor the extraction show.

Every row now has an even count at the same total width, so both outer stripes carry the even net and a mirrored slice is wired exactly as the slice it mirrors:

| row | before | now |
|---|---|---|
| ring PMOS 27/0.15 | 9 x 3 um | 10 x 2.7 um |
| latch PMOS 13.5/0.15 | 5 x 2.7 um | 6 x 2.25 um |
| latch NMOS 2.2/0.15 | 1 x 2.2 um | 2 x 1.1 um |
| tail NMOS 7.5/0.15 | 3 x 2.5 um | 4 x 1.875 um |

The head PMOS (12 fingers) and ring NMOS (2) were already even. The phase nodes now hold their drains on the inner stripes only. The generator draws the tail fingers at 1.88 um, so the tail is 7.52 um wide in the extraction, inside the 1 % that LVS allows.

## LVS failure on the narrow latch NMOS

The first build with the latch NMOS at 2 x 1.1 um failed LVS (`signoff extract signoff/ilfd.toml ilfd`): every tail node was merged into VSS, with 12 extra NMOS source and drain terminals on VSS. On a 1.1 um finger the two metal2 straps sit 0.3 um either side of the device's centre line, where the guard ring's metal2 line to the VSS spine also runs, so the tail strap touched it.

When the straps come within 0.34 um of the centre line (fingers under 1.6 um), the guard line now takes the level of the odd strap. On the latch NMOS that strap carries the phase node and ends 0.9 um short of the guard side. LVS then matched.

## Extraction

`signoff extract signoff/ilfd.toml ilfd` gives each phase node 41.33 fF against 41.84 fF before. The coupling to VSS fell from 12.83 to 12.58 fF, to vddc from 3.99 to 3.44 fF, and to the own head node rose from 7.19 to 7.34 fF.
