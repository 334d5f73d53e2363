# ilfd: trim out of reach at ss with a doubled first buffer stage

The first resizing of the output buffers doubled stage 1 (9.6/4.8 um), stage 2 (10/5 um) and the cross-coupled pair (8/4 um), with stage 3 at 28/10 um. Its 16 samples at ss (`signoff sim signoff/sampling_clock.toml ilfd --corner ss -j 2`, extracted ILFD with even finger counts) picked trim codes 12 to 15, against 11 to 13 before. Samples 1 and 10 ended on code 15, which fails `trim_reach_mismatch` (codes 1 to 14). At tt the codes rose from 6 to 9 to 8 to 10.

The first stage is the ring node's only load outside the ILFD, and at ss the ring has little speed to spare. Free-running runs of the extracted ILFD with its ladder, taps and both buffers (VCO off, code 13, ss, counted over 8 to 24 ns) gave:

| ILFD layout | buffers | ring, MHz |
|---|---|---|
| odd finger counts | as they were | 764.0 |
| even finger counts | as they were | 762.2 |
| odd finger counts | doubled | 717.5 |
| even finger counts | doubled | 715.4 |
| even finger counts | stage 1 at 7.2/2.4 um | 747.5 |
| even finger counts | stage 1 at 9.6/2.4 um | 733.9 |

The even finger counts (`ilfd-even-fingers.md`) moved the ring by 0.2 %, while the doubled first stage slowed it by 6.1 %. The final buffer widens the stage 1 PMOS to 9.6/0.15 um and keeps its NMOS at 2.4 um (`outbuf-quadrature-mismatch.md`), and the trim ladder's `Rbase` (`xschem/ilfd_dac.sch`) went from L=2.55 to 2.1 to give the speed back. In the same free-running runs at ss, the doubled buffer read 688.1 and 714.8 MHz at codes 11 and 12 with `Rbase` at L=2.25.

The ring table of the sign-off deck (`signoff sim signoff/sampling_clock.toml ilfd --corner CORNER`, VCO present and off) before and after, in MHz:

| corner | version | code 0 | code 2 | code 6 | code 7 | code 11 | code 12 | code 15 | trim code | smallest step |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 408.7 | 489.0 | 665.8 | 712.2 | 867.1 | 905.4 | 1014.3 | 7 | 33.3 |
| tt | final | 466.9 | 544.0 | 709.3 | 751.9 | 891.8 | 926.2 | 1022.8 | 6 | 30.0 |
| ss | before | 324.8 | 392.8 | 542.1 | 581.1 | 705.9 | 735.3 | 818.9 | 11 | 24.2 |
| ss | final | 371.5 | 437.0 | 575.0 | 610.4 | 721.6 | 747.8 | 820.7 | 11 | 21.9 |
| ff | final | 621.3 | 709.4 | 899.3 | 948.6 | 1115.1 | 1157.2 | 1275.9 | 2 | 38.2 |

A lower `Rbase` raises the bottom of the curve more than the top, where the heads and tails run near full conduction. The 16 samples now trim at codes 5 to 8 at tt and 10 to 13 at ss, against 6 to 9 and 11 to 13 before. The fast corner now trims at code 2, against code 4 and a smallest step of 42.7 MHz in the clean-clone sign-off run of 3aff80a, which leaves one code to the end of the ladder there.
