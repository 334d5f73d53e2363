# outbuf: quadrature spread from the buffer chains at ss

With the `quadrature` and `duty_mismatch` rows judged at tt and at ss, the 16 fixed-seed samples on the extracted ILFD failed at ss. `signoff sim signoff/sampling_clock.toml ilfd --corner ss -j 2` read 3.71 degrees in sample 10 against the limit of 3, and 1.68 % of duty error in sample 9 against 2. The same run at tt read 2.78 degrees (sample 10) and 0.97 % (sample 9). A copy of that sample that also wrote the ring nodes had them within 0.83 degrees, so about 2 degrees arose in the output buffers (`xschem/outbuf.sch`).

The baseline samples, from those two runs (extracted ILFD, schematic buffers):

| sample | tt, deg | tt duty, % | tt trim | ss, deg | ss duty, % | ss trim |
|---|---|---|---|---|---|---|
| 1 | 1.61 | 0.58 | 9 | 2.06 | 1.14 | 13 |
| 2 | 1.28 | 0.68 | 8 | 1.69 | 1.40 | 12 |
| 3 | 1.38 | 0.59 | 7 | 1.70 | 1.18 | 11 |
| 4 | 0.50 | 0.36 | 7 | 0.62 | 0.92 | 11 |
| 5 | 0.70 | 0.42 | 8 | 0.89 | 0.95 | 12 |
| 6 | 0.73 | 0.31 | 6 | 1.12 | 0.90 | 11 |
| 7 | 1.11 | 0.60 | 7 | 1.62 | 1.22 | 11 |
| 8 | 0.40 | 0.47 | 8 | 0.62 | 1.06 | 12 |
| 9 | 1.89 | 0.97 | 7 | 2.47 | 1.68 | 12 |
| 10 | 2.78 | 0.89 | 9 | 3.71 | 1.58 | 12 |
| 11 | 0.70 | 0.48 | 7 | 1.21 | 1.09 | 11 |
| 12 | 1.28 | 0.70 | 8 | 1.71 | 1.34 | 12 |
| 13 | 0.53 | 0.65 | 7 | 0.66 | 1.24 | 11 |
| 14 | 0.86 | 0.42 | 7 | 1.10 | 0.96 | 11 |
| 15 | 0.77 | 0.78 | 8 | 0.85 | 1.41 | 12 |
| 16 | 0.84 | 0.38 | 7 | 1.25 | 0.97 | 11 |

The nominal runs of the same commands read 0.079 and 0.121 degrees, 0.35 and 0.89 % of duty error, and trim codes 7 and 11 at tt and ss.

## Gate offset scan

`benches/blocks/outbuf_mismatch.py` drives the extracted ILFD from sines at the tank's swing and common mode (those of `benches/ilfd_core.sp`), with its ladder at the corner's trim code and both buffers loaded by 200 fF. It puts a 10 mV source in series with the gate of one device of the clk0/clk180 buffer at a time and prints how far clk0 and clk180 move against the other buffer's outputs. Each shift is scaled by the device's own threshold mismatch from the kit (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8 and 5.5 mV um for pfet_01v8_hvt, over the square root of the gate area). The spread of a spacing is the root sum of squares over one buffer, times the square root of two, because adjacent outputs come from different buffers. Only threshold mismatch is counted.

At tt with the buffer as it was (phase moved per 10 mV, and the device's share in degrees rms):

| device | moves | deg per 10 mV | share, deg rms |
|---|---|---|---|
| MP2P, stage 2 PMOS | own output | 0.444 | 0.300 |
| MP1N, stage 1 PMOS | other output, through the pair | 0.315 | 0.218 |
| MN2N, stage 2 NMOS | other output, through the pair | 0.242 | 0.133 |
| MNXP, pair NMOS | own output | 0.157 | 0.096 |
| MN3P, stage 3 NMOS | own output | 0.346 | 0.090 |
| MPXP, pair PMOS | both | 0.098 | 0.074 |
| MN1P, stage 1 NMOS | own output | 0.046 | 0.026 |

Every other device is under 0.02 degrees. The spread of a spacing came to 0.60 degrees rms from the buffers alone. Two effects set it:
- The stage 1 PMOS switches on the ring's falling edge, which the ring's 4.5 um NMOS makes slow (7.8 V/ns at vddc/2 on the extraction), and its 4.8/0.15 um gate has 6.9 mV of mismatch. The NMOS of stage 1 switches on the fast rising edge and hardly counts.
- Stage 2 rises against the pair's NMOS, whose gate is still high, so the output moves with the ratio of the two and the 5 um PMOS counts most.

## Sizing against the ring's load

Larger gates lower the mismatch, but the first stage is the ring node's only load outside the ILFD, and at ss the trim had about one code to spare. The scan at tt (full, or the outp chain with its mirror for the later versions) and a free-running run of the same deck at ss (VCO off, code 13, frequency over 8 to 24 ns) compared these versions. Stage 3 was 26/11 um in the first five and 28/10 um in the rest.

| version | stage 1 P/N | stage 2 P/N | pair P/N | spacing spread at tt, deg rms | ring at ss, code 13, MHz |
|---|---|---|---|---|---|
| as it was | 4.8/2.4 | 5/2.5 | 4/2 | 0.603 | 762 |
| stages 1 and 2 and the pair doubled | 9.6/4.8 | 10/5 | 8/4 | 0.359 | 715 (stage 3 at 28/10) |
| the same, stage 1 NMOS 7.2, stage 2 and pair 1.5 times more | 9.6/7.2 | 15/7.5 | 12/6 | 0.362 | |
| stage 1 NMOS doubled alone | 4.8/4.8 | 5/2.5 | 4/2 | 0.635 | |
| pair halved | 4.8/2.4 | 5/2.5 | 2/1 | 0.591 | |
| stage 2 and pair doubled | 4.8/2.4 | 10/5 | 8/4 | 0.495 | |
| and stage 1 PMOS 7.2 | 7.2/2.4 | 10/5 | 8/4 | 0.388 | 748 |
| and stage 1 PMOS 9.6 (final) | 9.6/2.4 | 10/5 | 8/4 | 0.340 | 734 |
| and stage 1 PMOS 12 | 12/2.4 | 10/5 | 8/4 | | |

The doubled version failed the trim at ss (`ilfd-trim-reach-buffer-load.md`), and the 12 um first stage narrowed the ILFD's lock range at ss until the model bench no longer locked (`outbuf-first-stage-lock-range.md`). A stronger stage 1 NMOS or a weaker pair only moved the spread from one device to another.

The final version doubles stage 1 PMOS, stage 2 and the pair, and keeps the stage 1 NMOS at 2.4 um, since it hardly counts. Every finger keeps the width it had (2.4 um in stage 1, 2.5 um in stage 2, 4 and 2 um in the pair), so no new model bin is met at ff (`outbuf-ff-model-bin.md`). Stage 3 went from 26/11 to 28/10 um, with 3.5 um fingers, to centre the duty again, since the faster stage 2 had raised it to 51.1 % at tt in the scan deck. The scan then gives 50.19 % at tt, with `Rbase` at L=2.1. The trim ladder's `Rbase` (`xschem/ilfd_dac.sch`) went from L=2.55 to 2.2, which gives back most of the ring speed that the wider stage 1 PMOS takes at ss (`ilfd-trim-reach-buffer-load.md`, `outbuf-first-stage-lock-range.md`).

## Results

`signoff sim signoff/sampling_clock.toml ilfd --corner tt -j 2` and `--corner ss`, extracted ILFD with even finger counts (`ilfd-even-fingers.md`), final buffers and ladder:

| sample | tt, deg | tt duty, % | tt trim | ss, deg | ss duty, % | ss trim |
|---|---|---|---|---|---|---|
| 1 | 2.04 | 0.81 | 9 | 2.43 | 1.19 | 13 |
| 2 | 1.23 | 0.63 | 7 | 1.70 | 0.94 | 12 |
| 3 | 0.81 | 0.61 | 6 | 0.83 | 0.81 | 11 |
| 4 | 0.60 | 0.56 | 7 | 0.82 | 0.76 | 11 |
| 5 | 1.38 | 0.70 | 8 | 1.76 | 1.01 | 12 |
| 6 | 1.66 | 0.62 | 6 | 1.96 | 0.86 | 10 |
| 7 | 1.26 | 0.51 | 6 | 1.67 | 0.79 | 11 |
| 8 | 0.41 | 0.39 | 7 | 0.43 | 0.59 | 12 |
| 9 | 1.01 | 0.68 | 6 | 1.34 | 1.00 | 11 |
| 10 | 0.59 | 0.37 | 9 | 0.76 | 0.58 | 13 |
| 11 | 1.62 | 0.53 | 7 | 2.08 | 0.76 | 11 |
| 12 | 0.73 | 0.44 | 7 | 0.96 | 0.65 | 11 |
| 13 | 0.28 | 0.41 | 6 | 0.37 | 0.60 | 11 |
| 14 | 1.27 | 0.49 | 6 | 1.48 | 0.69 | 11 |
| 15 | 0.84 | 0.47 | 7 | 1.09 | 0.65 | 12 |
| 16 | 0.47 | 0.39 | 6 | 0.67 | 0.63 | 11 |

The worst of the 16 samples, over the versions run this way:

| version | tt, deg | ss, deg | tt duty, % | ss duty, % | trim codes at tt, ss |
|---|---|---|---|---|---|
| as it was (odd finger counts) | 2.78 | 3.71 | 0.97 | 1.68 | 6 to 9, 11 to 13 |
| stages 1 and 2 and the pair doubled, old ladder | 2.17 | 2.61 | 1.03 | 1.50 | 8 to 10, 12 to 15 |
| stage 1 PMOS 7.2, `Rbase` L=2.25 | 2.15 | 2.58 | 0.96 | 1.38 | 6 to 9, 10 to 13 |
| stage 1 PMOS 9.6, `Rbase` L=2.1 | 2.04 | 2.42 | 0.80 | 1.19 | 5 to 8, 10 to 13 |
| stage 1 PMOS 12, `Rbase` L=1.95 | 1.96 | 2.33 | 0.69 | 1.06 | 5 to 8, 10 to 13 |
| final, stage 1 PMOS 9.6, `Rbase` L=2.2 | 2.04 | 2.43 | 0.81 | 1.19 | 6 to 9, 10 to 13 |

The even finger counts give every ring finger of the extraction a new place in the draw, so the samples of the ring changed with them, and sample 1 became the worst. A copy of that sample with the doubled buffers that also wrote the ring nodes had them within 1.20 degrees at tt, against 2.17 at the outputs, so most of what is left in that sample comes from the ring. At tt the worst sample is 0.04 degrees above the 2.0 degrees that we aimed for, and the 12 um first stage that met it cost the lock range.

The corner runs of the same commands (`--corner ff --samples 0` for ff) and the other benches that the buffers touch, before (607d40e) and after, all on this machine:

| figure | before, tt / ss / ff | after, tt / ss / ff |
|---|---|---|
| `quadrature_corners`, deg | 0.079 / 0.121 / | 0.075 / 0.119 / 0.023 |
| `duty`, % | 0.35 / 0.89 / | 0.31 / 0.48 / 0.52 |
| `trim_direction`, MHz | 33.3 / 24.2 / | 30.6 / 22.6 / 40.5 |
| `trim_reach`, code | 7 / 11 / | 7 / 11 / 3 |
| ILFD lock range, top, GHz | 2.409 / 2.04 / | 2.409 / 2.04 / 2.704 |
| `ilfd_drawn_quadrature` (`signoff run signoff/ilfd.toml`), deg | | 0.086 / 0.084 / 0.110 |
| `supply_dj` (model bench), ps pp | 4.707 / 8.578 / | 4.665 / 8.535 / |
| `power` (loop bench), mW | 14.79 / / | 15.13 / / |

The ff figures before are in the clean-clone sign-off run of 3aff80a (0.030 degrees, 0.86 %, 42.7 MHz, code 4). `signoff run signoff/ilfd.toml` passed DRC, LVS and its planted fault, with 5178 um2 and 484.7 fF of extracted wiring. The model bench's edge term of `supply_dj` went from 1.674 to 1.626 ps at tt and from 2.145 to 2.102 ps at ss, and the loop bench read 21.26 ps of lock phase and 5.99 % of model agreement at tt. The larger pre-drivers cost 0.34 mW at tt.

CPU time of each run (user seconds of the command):

| run | before | after |
|---|---|---|
| `ilfd --corner tt -j 2`, 16 samples and the corner | 999 | 1015 |
| `ilfd --corner ss -j 2`, 16 samples and the corner | 977 | 915 |
| `ilfd --corner ff --samples 0 -j 1` | | 284 |
| `model --corner tt -j 1` | 402 | 395 |
| `model --corner ss -j 1` | 246 | 240 |
| `loop --corner tt -j 1` | 1000 (15.26 ngspice minutes) | 1066 (16.24) |
| `signoff run signoff/ilfd.toml -j 1` | | 131 |

The runs shared the machine with other work, so differences of a few percent are within its spread.
