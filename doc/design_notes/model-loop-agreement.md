# Model against the transistor loop

The `loop` bench fits a short version of the model at its own corner (`blocks.fit_step`) and starts it as the transistor run starts. The fit runs the pump and filter at 0.4, 0.8 and 1.2 V, the ring and divider injected at 1.44 GHz, the VCO lock run at the preset band with a source on `vctrl`, and the VCO with `vctrl` on the pump and filter (`vco_preset`). The tuning points of the lock run are moved by one offset so that the curve passes through the `vco_preset` frequency at its mean `vctrl`. The model starts with the VCO settled and `vctrl` at that mean, the reference 1 ns ahead of `fb`, and the pump coming on 2 ns after the last aligned pair. `model_error_pct` is the largest difference of the two phase errors over the recorded reference cycles, as a share of the 1 ns step. The bench writes both records to `model_phase.txt` in its run folder.

## Checks made while it was built

These used the `loop_phase.txt`, header and cells of earlier transistor loop runs, with the model fitted to the same cells. They are development checks and not the sign-off figure.

| transistor run | corner | `model_error_pct` | static offset, transistor / model |
|---|---|---|---|
| CI run of the first VCO | tt | 11.1 | -5.8 ps / 9.8 ps |
| CI run of the first VCO | ss | 9.7 | -48.5 ps / 16.0 ps |
| CI run of the first VCO | ff | 12.2 | -10.9 ps / 9.1 ps |
| loop run of the native-slice VCO from its own design work | tt | 24.8 | -3.5 ps / 9.5 ps |

The largest differences come in the first 20 cycles. The transistor VCO runs about 5 MHz faster at the preset in the closed loop than in the VCO lock run, so the transistor error starts 80 to 90 ps lower and undershoots further.

The first try at ss gave 1119 %. The lock point there is 0.3 V above the preset, and the step fit had read the tuning curve only to 0.2 V above it, so the model's VCO could not reach 1.44 GHz and it slipped cycles. The fit now reads points up to 0.45 V above the preset.

## The miss with the native-slice VCO

Against the transistor loop of the native-slice VCO at tt, the model misses the row (24.8 % against 20). The transistor's first phase error is 727 ps, so its VCO ran 12.3 MHz above 1.44 GHz at the preset before the pump came on. The model's VCO lock run reads 7.7 MHz there, and the 4.6 MHz difference builds up over the first cycles into an undershoot of 888 ps against the model's 648 ps. The transistor loop starts its VCO 0.4 us before the pump comes on, so a start-up drift was the first suspect. The model then carried one, fitted from the `vco_start` run as a decaying exponential (2.7 MHz at 245 ns, 66 ns time constant at tt), and the loop bench starts the model at the transistor run's own aligned edge. That leaves 25.0 %, so the drift of the VCO alone is too short to explain the 4.6 MHz. The difference was not traced by these two attempts, and their best figure was 24.8 %. The third attempt below traces it.

## The offset at ss

With the pump currents measured as the PFD drives them (DN 3 % stronger than UP at 1.2 V) and the 0.50 ns reset overlap, the model settles 16 ps late at ss. The transistor loop settles 48.5 ps early. A static UP/DN mismatch of the measured size can't give the transistor's sign, so the offset is not yet explained by the pump's mismatch alone.

## With every repair merged

In the sign-off run of the merged design (the pump's sink, the PFD held in reset, the bias tail filter and the re-sized ILFD, with the model's pump run now raising `loop_en` after the start so its PFD leaves reset idle), the loop bench gives 19.55 % at tt, 13.97 % at ss and 20.44 % at ff. The tt figure now meets the row, and ff misses it by 0.44 %. What changed the tt figure most is not separated, and the ff miss is not traced. `signoff/pending` carried these figures before the third attempt.

## Third attempt: vctrl loaded as in the loop

We compared the VCO frequency of the clean-clone loop run before the pump comes on (read from the `fb` period of `loop_start`) with the fit's own runs at tt. The loop's VCO ran at 1454.8 MHz over the `fb` period that starts 325 ns after `vco_en`, and at 1454.5 MHz over the one that starts at 369 ns. The fit's lock run reads 1450.8 MHz at the preset. A start run with a source on `vctrl` reads 1451.9 MHz at 320 ns, so the start-up drift accounts for only about 1 MHz of the gap. The same start run with `vctrl` on the pump and filter reads 1454.8 MHz at 320 ns, which is the loop's frequency. At ss and ff this run, with the ring's taps, divider and output buffers left out, also came within 0.3 MHz of the loop, so those loads do not explain the gap.

The cause is a ripple on `vctrl`. The varactors share `vctrl` as their source and drain node, so the currents of the two halves cancel at the VCO frequency and add at twice it. In the loop only C2 and the wiring hold `vctrl` at 2.9 GHz, and the ripple there is 78 mV peak to peak at tt, 57 mV at ss and 91 mV at ff. The ripple shifts the mean capacitance of the varactors and raises the frequency. A source on `vctrl` removes the ripple, so the lock run misses this shift. The mean of `vctrl` also sits 2 to 3 mV above the pump's preset read at DC.

The fix adds the `vco_preset` run to the step fit. It starts the VCO from its operating point with `vctrl` on the pump (`loop_en` low, PFD outputs at their reset levels) and on the filter, and reads the frequency and the mean `vctrl` over the last 10 ns of 180 ns. The frequency must move less than 5e-5 from the window before. The lock run also gets a point 0.35 V below the preset, because the transistor loop dips to about 0.65 V at tt while it undershoots. It is read after the other points, so they are reached by the same steps as before.

| corner | pump preset | loaded mean `vctrl` | offset of the loaded VCO | ripple at 2f in the loop |
|---|---|---|---|---|
| tt | 0.8871 V | 0.8897 V | +2.81 MHz | 78 mV |
| ss | 0.8919 V | 0.8944 V | +2.12 MHz | 57 mV |
| ff | 0.8853 V | 0.8875 V | +3.74 MHz | 91 mV |

We reran the comparison offline with the same code path as the bench. `model.model_error_pct` was called on the `loop_phase.txt` of the clean-clone sign-off run, with a fresh `blocks.fit_step` on that run's header and cells at the same corner. The transistor record is the schematic loop, and the loop bench itself was not rerun.

| corner | `model_error_pct` before | after | worst cycle after | final phase error, transistor / model |
|---|---|---|---|---|
| tt | 19.55 % | 6.00 % | 0 | 25.5 ps / 5.2 ps |
| ss | 13.97 % | 3.43 % | 16 | -2.8 ps / 14.9 ps |
| ff | 20.44 % | 5.70 % | 0 | 24.5 ps / 2.9 ps |

The step fit stays within its CPU time. The pump is read at 0.4, 0.8 and 1.2 V only, because the step keeps `vctrl` between 0.5 and 1.1 V and the currents interpolated there are the same as with six levels. The mean reset overlap moves by less than 2 ps. The divider run is 36 cycles, which moves the divider delay by less than 0.3 ps. The start run is left out, and the model takes the VCO as settled when the pump comes on. In the loop it is still 0.4 to 0.5 MHz above its final frequency at that point. Run side by side on this machine, the ngspice time of the fit went from 0.89 to 0.85 CPU-minutes at tt, from 0.92 to 0.77 at ss and from 0.95 to 0.97 at ff. These timings vary by about 10 % with the load from other runs.

The offset is taken as constant over `vctrl`. As a check at tt we forced the pump's preset input from a source to 0.687 V and 1.087 V in two `vco_preset` runs. The loaded VCO read 1437.2 MHz and 1470.8 MHz there, so its curve is about 4 % steeper than the moved one. The moved curve is 0.8 MHz high at 0.69 V and 0.5 MHz low at 1.09 V.

Two differences remain in the first cycles and are not changed by the fit.

- The aligned `fb` edge given to the model is taken from the first recorded reference crossing. That crossing lags its source edge by about 50 ps (half of the 100 ps rise), so the model's `fb` edge is placed about 50 ps late and its first error is 50 to 60 ps high at tt and ff.
- At ss the second loop pass puts every `fb` edge 90 ps later than the first pass does, before the pump comes on. The transistor step there is 90 ps larger than the one the bench aligned, and the model's first error is 32 ps low.

The static offset at the end of the run is not explained by the model either, as noted under the offset at ss.
