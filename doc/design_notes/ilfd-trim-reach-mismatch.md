# ilfd: trim could not reach 720 MHz in mismatch samples

In the sign-off mismatch run of benches/ilfd.sp at tt, the free-running ring at code 8 spread from 347 to 1226 MHz over the 16 fixed-seed samples. Samples 2, 4, 8, 13, 15 and 16 could not reach 720 MHz at any code, so the trim search ended on an end code and calibration would fail its trim-offset check. The uncommitted current-ladder version (tail reference 0.5/0.15 um, head reference 1.2/0.15 um, mirror 0.75/0.15 um) was no better. Its first eight samples, run with `signoff sim ... ilfd --corner tt` and stopped after the trim sweeps, spread from 379 to 1284 MHz at code 8 and picked code 15 in samples 2 and 8 and code 0 in samples 3 and 4.

The three reference devices were much smaller than the devices that copy them. The kit gives threshold mismatch as 3.4 mV um (nfet_01v8) or 5.9 mV um (pfet_01v8) over the square root of the gate area, which is 12 mV for the tail reference, 10 mV for the mirror and 14 mV for the head reference. Each of them moves all four tails or all four heads together. The heads and tails run close to threshold, where a few millivolts move the ring's frequency by several percent.

The references are now a quarter of the device they copy, at the same length and current density:

| device | before (um) | now (um) | threshold mismatch now (mV) |
|---|---|---|---|
| tail reference `Mdiode_n` | 0.5/0.15 | 1.875/0.15 | 6.3 |
| mirror `Mmirror` | 0.75/0.15 | 5.625/0.15 | 3.7 |
| head reference `Mdiode_p` | 1.2/0.15 | 9/0.15, nf=2 | 5.0 |

The ladder resistors are 5.3 times shorter, so the tail reference takes 36 uA at code 0 and 5.1 uA more per code (tt). A scratch deck with the ring free-running at tt showed the effect of the reference size alone (nominal and samples 1 to 8, before the ring was refingered):

| references | ring at code 8 (MHz) |
|---|---|
| first cut | 379 to 1284 |
| a quarter of the copied device | 612 to 810 |
| half of the copied device | 529 to 650 |

We kept the quarter size, since half would double the ladder current again. The ladder range was then set so that 720 MHz falls near the middle at tt and inside codes 1 to 14 at ss and ff. Refingering the ring and the larger first buffer stage (`ilfd-head-mismatch.md`) slowed the ring by about 15 %, and the ladder current was raised by 40 % in all to recover that.

Results from benches/ilfd.sp with the VCO off (schematic, kit models, ngspice). The corners come from `signoff sim` and the samples from the same deck run with the sign-off seeds, two at a time:

| run | trim code nearest 720 MHz |
|---|---|
| tt, ss, ff | 10, 12, 7 |
| tt, fixed-seed samples 1 to 16 | 8 to 11 |

The ladder now draws 0.22 mA at code 0, 0.38 mA at code 8 and 0.54 mA at code 15 from vddc at tt, against 0.2 mW in the plan's budget. That is about 0.6 mW at the trimmed code, which the power row can carry.
