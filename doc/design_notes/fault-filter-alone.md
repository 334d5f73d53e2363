# Filter-resistor fault on the filter alone

The planted fault `tests/faults/filter_resistor.patch` draws both segments of the loop filter resistor at a tenth
of their length. It used to fail `phase_margin`, so `signoff run` reran the whole model bench at three corners for
it: 13.7 minutes of the clean-clone run of dd1ebb4, about 16 yardsticks.

We now aim it at a bench of the filter alone. `benches/lpf.sp` sweeps the admittance of `lpf` at `vctrl` from
100 Hz to 1 GHz, and `benches/lpf_post.py` fits R, C1 and the shunt C2 with the same `filter_fit` that the model
uses, then prints the zero (R with C1) and the pole (R with C1 and C2 in series). Two project rows judge them:
`filter_zero` at 230 to 530 kHz and `filter_pole` at 45 to 105 MHz. The planned R C1 of 0.46 us puts the zero at
347 kHz at tt, and the limits take in the kit's corner spread of res_high_po and MIM with about 13 % to spare at
each end. `phase_margin` is still judged by the model at every corner and is unchanged.

Schematic runs of `signoff sim signoff/sampling_clock.toml lpf --corner C` (`build/lpf_tt`, `lpf_ss`, `lpf_ff`),
and the same with the patch applied to a copy of the project (`/tmp/fz/build/f_*`):

| corner | R, kohm | C1, pF | C2, pF | zero, kHz | pole, MHz | with the fault: zero, kHz | pole, MHz |
|---|---|---|---|---|---|---|---|
| tt | 7.504 | 61.20 | 0.316 | 346.6 | 67.5 | 1532.8 | 299.0 |
| ss | 8.652 | 68.67 | 0.355 | 267.9 | 52.1 | 1203.4 | 234.3 |
| ff | 6.351 | 54.12 | 0.279 | 463.0 | 90.3 | 2007.9 | 391.8 |

The fault puts the zero 2.3 times above the upper limit at the corner where it lands lowest (ss), so both rows
fail under it at every corner. One corner of the bench took 1.1 s of CPU, `signoff sim` included, against about
4.6 minutes for a corner of the model bench.

`tests/test_lpf.py` checks the post script on an admittance table of a known filter and on a missing or cut
table.
