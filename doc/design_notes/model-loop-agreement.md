# Model against the transistor loop

The `loop` bench fits a short version of the model at its own corner (`blocks.fit_step`: the pump run, the 1.44 GHz divider run and the VCO lock run at the preset band, about 1.2 CPU-minutes) and starts it as the transistor run starts. The VCO runs at the preset `vctrl`, the reference is 1 ns ahead of `fb`, and the pump comes on 2 ns after the last aligned pair. `model_error_pct` is the largest difference of the two phase errors over the recorded reference cycles, as a share of the 1 ns step. The bench writes both records to `model_phase.txt` in its run folder.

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

Against the transistor loop of the native-slice VCO at tt, the model misses the row (24.8 % against 20). The transistor's first phase error is 727 ps, so its VCO ran 12.3 MHz above 1.44 GHz at the preset before the pump came on. The model's VCO lock run reads 7.7 MHz there, and the 4.6 MHz difference builds up over the first cycles into an undershoot of 888 ps against the model's 648 ps. The transistor loop starts its VCO 0.4 us before the pump comes on, so a start-up drift was the first suspect. The model now carries one, fitted from the `vco_start` run as a decaying exponential (2.7 MHz at 245 ns, 66 ns time constant at tt), and the loop bench starts the model at the transistor run's own aligned edge. That leaves 25.0 %, so the drift of the VCO alone is too short to explain the 4.6 MHz. The difference is not traced yet. Two attempts are recorded and the best figure is 24.8 %.

## The offset at ss

With the pump currents measured as the PFD drives them (DN 3 % stronger than UP at 1.2 V) and the 0.50 ns reset overlap, the model settles 16 ps late at ss. The transistor loop settles 48.5 ps early. A static UP/DN mismatch of the measured size can't give the transistor's sign, so the offset is not yet explained by the pump's mismatch alone.

## With every repair merged

In the sign-off run of the merged design (the pump's sink, the PFD held in reset, the bias tail filter and the re-sized ILFD, with the model's pump run now raising `loop_en` after the start so its PFD leaves reset idle), the loop bench gives 19.55 % at tt, 13.97 % at ss and 20.44 % at ff. The tt figure now meets the row, and ff misses it by 0.44 %. What changed the tt figure most is not separated, and the ff miss is not traced. These are the figures that `signoff/pending` carries.
