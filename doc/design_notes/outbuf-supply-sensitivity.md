# outbuf: ripple sensitivity above the buffer share of the budget

The output chains get 1.6 ps pp of the deterministic jitter budget for 18 mV pp of ripple at 10 MHz. We take the vddc ripple as 20 dB below VDD (1.8 mV pp, the least rejection that the vddc rail is built for) and add the two terms in magnitude, |S_VDD| x 18 mV + |S_vddc| x 1.8 mV, for the worse output edge. Sensitivities are delays from the ring node at vddc/2 to the output at a fixed VDD/2, from benches/blocks/outbuf.sp at ss (1.71 V, 85 C).

| version | last stage P/N (um) | pre-driver P/N (um) | S_VDD rise / fall (ps/V) | S_vddc rise / fall (ps/V) | ripple delay (ps pp) |
|---|---|---|---|---|---|
| first cut | 60 hvt / 24 | 12 / 6 | -116 / 95 | -433 / -660 | 2.9 |
| attempt 2 | 100 hvt / 30 | 36 / 18 | -79 / 65 | -378 / -641 | 2.3 |
| attempt 3 | 140 hvt / 40 | 36 / 12 | -90 / 69 | -474 / -643 | 2.5 |
| final | 100 hvt / 40 | 26 / 10 | -95 / 68 | -444 / -621 | 2.5 |

None of the attempts reached 1.6 ps pp. Attempt 2 came closest but had a 1.6 % duty error, which the final sizing removes (see outbuf-duty-skew.md). Attempt 3 cost 15 % more power and gained nothing.

Two terms set the floor:
- The rising edge comes from the hvt PMOS, whose overdrive VDD - |Vt| is under 1 V at ss. A one-stage check of the 60/24 um last stage driven by a 30 ps edge still showed -77 ps/V, so a faster pre-driver cannot remove it.
- The three vddc stages take about 400 ps at ss because the input stage is held near 2 fF of gate. Their delay changes by 1.1 to 1.6 % for every 10 mV of vddc, which gives the -440 to -620 ps/V.

At ss, -40 C the final version gives -119 / 89 ps/V on VDD and -913 / -1101 ps/V on vddc, which is 3.8 ps pp by the same sum. The supply jitter figure of the model must use these measured sensitivities at each corner, not the 1.6 ps share.

The buffer has since changed for duty and matching: a first stage of 4.8/2.4 um, stage 3 at 26/11 um, and a last-stage pull-up of 50 um hvt beside 50 um standard threshold (`ilfd-ff-duty.md`). The deck now drives the buffer from the ring itself. At ss it gives -85 / 67 ps/V on VDD and -421 / -579 ps/V on vddc, which is 2.3 ps pp by the same sum, still above the 1.6 ps share. The ss, -40 C case has not been rerun.

For the quadrature the first three stages were resized again (`outbuf-quadrature-mismatch.md`): stage 1 at 9.6/2.4 um, stage 2 at 10/5 um, the cross-coupled pair at 8/4 um and stage 3 at 28/10 um, with the last stage unchanged. The same deck at ss (`benches/blocks/outbuf.sp` with the ss section, 85 C, 1.71 V and vddc 1.45 V, run outside sign-off in `/tmp/ob`) gives -86 / 64 ps/V on VDD and -333 / -492 ps/V on vddc, 2.2 ps pp by the same sum for the rising edge. The larger first stages made the vddc term smaller, and the figure is still above the 1.6 ps share. The model's `supply_dj` row uses its own measured sensitivities at each corner and is met.
