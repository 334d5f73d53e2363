# noise: phase noise and jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate built from simulated sensitivities and `.noise` runs. `sampling_clock/noise.py` measures the sources at the corner (`noise.sources`), and the model bench shapes them with the loop gain and integrates them at the 720 MHz outputs (`noise.jitter`). Every figure here is from the schematic netlists, and every noise figure is an estimate.

## Method

The VCO runs at the preset band with `vctrl` at 0.9 V, with its bias, coil, quiet rail and the ILFD at trim code 8 as load.

- **Impulse sensitivity.** One transient (trap, 200 steps a cycle) puts 20 charge kicks of 42 fC into `vco_p`, 10 cycles apart, each a further 1/20 of a cycle later, starting at 80 ns. One quadratic with a step at the kick is fitted through the zero crossings of `vco_p - vco_n` before each kick and from 5 cycles after it, and the step is the phase step. The quadratic takes out the frequency drift that is left at 80 ns. The results below were made with the earlier run (first kick at 130 ns, 12 cycles apart, two straight lines). A Fourier series to the third harmonic is fitted to the steps against the place in the cycle. `vco_n` is taken to see the same function half a cycle later.
- **Bias points.** 16 points of the last clean cycle before the first kick are taken from the same run. At each, `.noise` is run with `vco_p` and `vco_n` held by sources at those voltages and the coil removed, reading the current noise into each source alone and into both, which gives both spectra and their correlation. The default solver is used because KLU breaks `.noise`.
- **White noise.** The spectra at 1.44 GHz, weighted by the sensitivity at each point and averaged in power over the cycle, set the 1/f² region. The coil adds 4kT/(Q ω L) across the tank, with Q = 10 and L = 4 nH.
- **Low-frequency noise.** Noise above the white level is treated as one slow process per node whose strength follows the bias point, so it is averaged in amplitude over the cycle. The part common to both nodes adds coherently, and the rest adds in power.
- **Pump.** `.noise` of the current into `vctrl` held at 0.9 V with UP and DN both on. It flows only during the reset overlap, so the white part (the lowest point of the spectrum up to 20 MHz) is scaled by the duty `reset_overlap_s * ref_hz` and the rest by its square.
- **Filter resistor.** 4kTR of `r_ohm`, divided onto `vctrl` by the filter and turned into phase with the VCO gain that the loop gain implies.
- **Reference.** A 45 MHz crystal oscillator is assumed, with -130 dBc/Hz at 1 kHz falling at 20 dB per decade to a -160 dBc/Hz floor. This is an assumption of the plan, not a measurement.
- **ILFD, taps and buffers.** A 40 MHz current ripple into `vddc` behind the running VCO, from 30 ns for 2.2 periods at 100 steps a cycle, gives each output edge's delay sensitivity to `vddc`, and `.noise` of the `vddc` cell, loaded by the current it carries in that run, gives the rail noise.

The VCO and resistor terms are shaped by 1/(1+G), the pump and reference by G/(1+G), with G from the model's `open_loop_gain`. The VCO's phase is halved at the outputs and integrated from 10 kHz to 20 MHz. The `vddc` term is added at the outputs unshaped, which errs high for the ring because the loop sees it through `tap0`.

Not included: the PFD and the TSPC divider, and the device noise of the ring and the buffers. The ring is injection-locked with a lock range of hundreds of MHz, which suppresses its own noise well inside 20 MHz. A hand estimate of kT/C over the slope of the 200 fF output node gives under 10 fs an edge.

## Results at tt

From `signoff sim signoff/sampling_clock.toml noise --corner tt --out /tmp/runs/noise/so_noise_tt2` with a trial bench entry (schematic, 2.6 CPU-minutes), shaped with the plan's loop values (the model's default parameters, 1.86 MHz and 59.7 degrees), which are not the fitted ones. The model bench will give the figure that counts.

| source | ps rms | at 1 MHz, dBc/Hz |
|---|---|---|
| VCO | 1.75 | -108.0 |
| pump | 0.87 | -116.2 |
| filter resistor | 0.11 | -134.0 |
| reference (assumed) | 0.10 | -134.7 |
| ILFD, taps and buffers through `vddc` | 0.003 | -169.4 |
| total | 1.96 | -107.4 |

The ISF's first harmonic is 0.159 rad/pC and its fit leaves 0.010 rad/pC rms. The VCO's white noise alone gives -128 dBc/Hz at 1 MHz from 1.44 GHz and 0.07 ps at the outputs, and the low-frequency term makes up the rest. The edges move 505 to 583 ps per volt of `vddc`, and the rail's noise is 1.8 nV/√Hz at 1 MHz, so that term is negligible.

## Failure: the tail bias noise sets the jitter

The estimate misses the 1.5 ps row. The VCO gives 1.75 ps against 0.6 in the budget. At the bias points the current noise into the tank reaches 2.2 nA/√Hz at 1 MHz, with a correlation of +0.83 to +1.00 between the two nodes, so it is common-mode. It comes from `vtail`: a scratch `.noise` run of the same deck at one bias point reads 1.6 µV/√Hz at 1 kHz and 149 nV/√Hz at 1 MHz there, falling only above a few MHz. A per-device `.noise` summary at 1 MHz puts most of it on the beta multiplier's core (`xmn1`, `xmn2`, `xmp1`, `xmp2` and `xrs` in `bias`), so the tail's gate filter (`XRt`, 15 µm of res_high_po_0p69, and `XCt`, a 20/4 µm MOS capacitor) passes the bias noise up to there. The common-mode current turns into phase through the even part of the measured sensitivity (a0 = -0.027, a2 = 0.050 and b2 = 0.029 rad/pC).

We checked the conversion with a scratch transient at tt: 1 mV at 10 MHz in series with the tail gate of one of two twin VCOs (no ILFD load) moves its frequency by 58 MHz/V. The sensitivity and the bias-point spectra together imply 100 to 125 MHz/V for the same path (from `vtail` at 10 kHz to 1 MHz), so the low-frequency VCO term is likely pessimistic by about 6 dB.

The fix belongs to the bias block: a gate filter for the tail with its corner at about 100 kHz or lower, from a larger capacitor, a larger resistor or both. A scratch run at tt with an ideal 100 pF from `vtail` to VDD added to the same decks (`/tmp/runs/noise/whatif_tt`, 3.0 CPU-minutes) gives 0.26 ps for the VCO and 0.92 ps in all with the same loop values. The bias block itself has not been changed or rerun.

The pump is the second term, 0.87 ps against 0.5 for pump, reference and resistor together. With both currents on it puts 70 pA/√Hz into `vctrl` at 10 MHz and 781 pA/√Hz at 1 kHz, A per-device `.noise` summary at 10 MHz puts 52 pA/√Hz on `XMN_rep` and 30 pA/√Hz on `XMP_rep`, so the replica branch that sets the DN gate carries its own channel noise into the DN current, against 12 pA/√Hz from each DN device. Filtering `dn_gate` or running the replica at a larger share of the output current would lower it. That belongs to the pump and has not been tried.

## Outcome

The tail filter was then moved onto the gate of the tail mirror (`bias-tail-noise.md`). With that bias and the loop fitted at the corner, the `model` bench gives 0.89 ps rms at tt (`signoff sim signoff/sampling_clock.toml model --corner tt,ss,ff`, schematic, an estimate). The pump's replica noise is unchanged and is now the largest term.
