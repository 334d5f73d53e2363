# ilfd bench: a coarser step for the VCO drive, refused

The VCO drive of `benches/ilfd.sp` runs at a 7 ps step, about 99 points a VCO cycle, and the step bound sets nearly every time point of it. We tried 14 ps (50 a VCO cycle, the step of `ilfd_core.sp`) on the full 96 ns drive of mismatch sample 1 at tt, trim code 9 (scratch runs `build/cost3/exp/d_s1_7p` and `d_s1_14p`, extracted ILFD, written from 0 ns):

| step | time points | CPU s | quad 40 to 76 ns, deg | duty 40 to 76 ns, % | quad 60 to 96 ns | duty 60 to 96 ns |
|---|---|---|---|---|---|---|
| 7 ps | 13738 | 30.3 | 2.0369 | 0.8118 | 2.0378 | 0.8114 |
| 14 ps | 7660 | 23.3 | 2.0725 | 0.8026 | 2.0725 | 0.8023 |

The two runs were not side by side. The coarser step saves 44 % of the points but only about 23 % of the CPU time, since each point takes more iterations, and it moves the quadrature by 0.036 degrees and the duty by 0.009 %. That is ten times the settled spread of either figure, so the step stays at 7 ps.
