# ilfd: duty cycle at ff

The sign-off run of benches/ilfd.sp gave duty_error_pct = 3.00 at ff (1.89 V, -40 C), with tt and ss within 0.7 %. After the trim ladder, the ring fingers and the VCO drive had changed, the same deck still gave 2.55 % at ff, with all four outputs high for 47.45 % of the period (scratch run of the deck with the kit's ff models).

The output buffer bench (benches/blocks/outbuf.sp) drove the buffer with clean trapezoids, so it could not show how the buffer treats the ring's waveform. It now drives the buffer from the ring itself, with its trim ladder, tap buffers and a second buffer as the load on q90 and q270, and it prints the ring's own duty at vddc/2. At ff with trim code 7 it gave:

| node | duty or edge |
|---|---|
| q0 at vddc/2 | 51.0 % |
| outp at VDD/2 | 47.5 % (duty_error_pct 2.52) |
| outp rise, 20 to 80 % | 62 ps |
| outp fall, 80 to 20 % | 30 ps |

So at ff the ring was no longer the cause. The loss arises in the last stage, whose 100 um pull-up was all hvt. At ff and -40 C that pull-up is weak against the standard NMOS, so the output rises late and its high time shrinks. The cross-coupled pair sits before that stage and can't correct it.

We tried three versions of the pull-up in the ring-driven buffer bench:

| pull-up | duty_error_pct at ff | at ss | VDD leakage of one buffer, ff / ss |
|---|---|---|---|
| 100 um hvt (first cut) | 2.52 | 0.06 | 0.05 nA / 8 nA |
| 100 um standard threshold | 0.09 | 1.27 | 0.61 uA / 3.0 uA |
| 50 um hvt and 50 um standard threshold | 0.58 | 0.73 | 0.31 uA / 1.5 uA |

The split pull-up is kept. Its standard half is in weak inversion with its gate at vddc, 0.26 to 0.29 V below VDD, so the plan's rule that the last PMOS is off with its gate at vddc now holds for the hvt half only. The leakage of both buffers costs about 5 uW at ss.

The larger first stage (`ilfd-head-mismatch.md`) then moved ff back to 1.23 % in the buffer bench and 1.25 % in benches/ilfd.sp, with all four outputs at 48.75 % and ss at 50.08 %. Stage 3's NMOS went from 10 to 11 um, which moves the output duty up by 0.3 % at ff and 0.5 % at ss (scratch runs of benches/ilfd.sp), so the error is shared between the two corners.

Results from `signoff sim` of benches/ilfd.sp with the VCO drive and the final buffer (schematic, kit models, ngspice):

| corner | duty_error_pct |
|---|---|
| tt | 0.16 |
| ss | 0.60 |
| ff | 0.95 |
