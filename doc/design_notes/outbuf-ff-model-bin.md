# outbuf: pre-driver width hit a bad model bin at ff, -40 C

The first cut of the output buffer had a pre-driver NMOS of W = 6 um with nf = 2. At ff (1.89 V, -40 C) ngspice stopped at every analysis of benches/blocks/outbuf.sp with "u0 at current temperature is not positive" for nshort_model.16, so the deck printed no figures at that corner. The same deck ran at tt and ss.

The kit's nfet_01v8 bin that this geometry selects has a mobility temperature term that goes negative at -40 C in the ff section. A one-device check showed the same stop for W = 6 um with nf = 2, while W = 6 um with nf = 1 and W = 24 um with nf = 8 ran.

The pre-driver was resized for speed anyway and now uses W = 10 um with nf = 4 (NMOS) and W = 26 um with nf = 4 (PMOS). The deck runs at tt, ss, ff and at ss -40 C and ff 85 C. Any later width change in this cell must be rerun at ff before it is used.
