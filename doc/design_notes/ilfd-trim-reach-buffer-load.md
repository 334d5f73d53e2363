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

The even finger counts (`ilfd-even-fingers.md`) moved the ring by 0.2 %, while the doubled first stage slowed it by 6.1 %. The final buffer widens the stage 1 PMOS to 9.6/0.15 um and keeps its NMOS at 2.4 um (`outbuf-quadrature-mismatch.md`), and the trim ladder's `Rbase` (`xschem/ilfd_dac.sch`) went from L=2.55 to 2.2 to give most of the speed back (L=2.1 moved the model's lock-range fit to a slower code, `outbuf-first-stage-lock-range.md`). In the same free-running runs at ss, the doubled buffer read 688.1 and 714.8 MHz at codes 11 and 12 with `Rbase` at L=2.25.

The ring table of the sign-off deck (`signoff sim signoff/sampling_clock.toml ilfd --corner CORNER`, VCO present and off) before and after, in MHz:

| corner | version | code 0 | code 2 | code 6 | code 7 | code 11 | code 12 | code 15 | trim code | smallest step |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 408.7 | 489.0 | 665.8 | 712.2 | 867.1 | 905.4 | 1014.3 | 7 | 33.3 |
| tt | final | 446.6 | 524.0 | 690.8 | 734.2 | 877.7 | 913.0 | 1012.4 | 7 | 30.6 |
| ss | before | 324.8 | 392.8 | 542.1 | 581.1 | 705.9 | 735.3 | 818.9 | 11 | 24.2 |
| ss | final | 354.8 | 420.3 | 560.2 | 596.4 | 711.0 | 737.9 | 813.5 | 11 | 22.6 |
| ff | final | 568.1 | 658.2 | 857.4 | 909.5 | 1087.7 | 1133.2 | 1262.8 | 3 | 40.5 |

A lower `Rbase` raises the bottom of the curve more than the top, where the heads and tails run near full conduction. The 16 samples now trim at codes 6 to 9 at tt and 10 to 13 at ss, against 6 to 9 and 11 to 13 before. The fast corner now trims at code 3, against code 4 and a smallest step of 42.7 MHz in the clean-clone sign-off run of 3aff80a, which leaves two codes to the end of the ladder there.
