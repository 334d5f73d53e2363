# supply: edge modulation and VCO pushing under ripple

`sampling_clock/supply.py` measures what 18 mV pp of ripple at 10 MHz on VDD does to the outputs, for the model's `supply_dj` figure (review item R2). Two transistor runs are made at each corner, from the schematic netlists.

- **Edges.** A VCO with its bias and coil on a clean supply drives the ILFD at trim code 8, its DAC, the four taps, a TSPC stage on `tap0` and both output buffers into 200 fF. All of these, and the `vddc` cell that feeds them, sit on the rippled VDD. Each output's rising and falling edges at VDD/2 are timed against the VCO's zero crossings, so the VCO's own start-up drift drops out.
- **Pushing.** Two identical VCOs with bias and coil, one on the rippled supply and one on a clean one. The difference of their edge times cancels the start-up drift that both share, and gives the frequency modulation at 10 MHz per volt of ripple, with its phase against the ripple's cosine.

The ripple starts at its peak so that the rail filters begin close to their periodic state. The edge run uses trap with 100 steps a cycle, waits 40 ns and judges 2.1 ripple periods. The pushing run uses 50 steps a cycle, waits 30 ns and judges 2.5 periods. The results below were made with the earlier edge run (200 steps a cycle, 60 ns, 2.5 periods), and `model-bench-time.md` compares the two. The fit takes a quadratic drift and the first two harmonics of 10 MHz, and the figure is the peak to peak of the periodic part. The bench fails if any output delay still drifts by more than 2 ps in one ripple period.

The band is the corner's preset and `vctrl` is held at 0.9 V through the loop filter, unless the caller passes its own lock point. The twins carry no ILFD load to keep the run short. At tt with the load they read 11.1 MHz/V at 162 degrees (`supply_tt3`), and without it 14.9 MHz/V at 166 degrees, so the figure errs high.

## Results

From `signoff sim signoff/sampling_clock.toml supply --corner C --out /tmp/runs/noise/so_supply_C` with a trial bench entry, schematic, band at the preset and `vctrl` at 0.9 V.

| corner | VCO, GHz | rising edge, ps pp (worst) | falling edge, ps pp (worst) | `vddc` ripple, mV pp | pushing at 10 MHz, MHz/V | phase, deg | drift, ps a period | CPU-minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 1.455 | 1.73 | 0.51 | 1.29 | 14.9 | 166 | 1.06 | 2.9 |
| ss | 1.434 | 2.35 | 0.64 | 1.25 | 25.5 | 171 | 1.49 | 3.0 |
| ff | 1.449 | 2.09 | 0.37 | 1.34 | 11.2 | 161 | 0.51 | 3.0 |

The four outputs agree within 0.02 ps. The rising edge is the larger because the last stage's hvt PMOS on VDD sets it (`outbuf-supply-sensitivity.md`). The `vddc` rail rejects 22.6 to 23.2 dB of the ripple.

The pushing at 10 MHz is about the static figure of the vco bench at tt and ff (-12.6 and -14.5 MHz/V) and twice it at ss (-13.3 MHz/V), with a phase near 180 degrees, so the frequency falls as VDD rises. A stand-alone run at ss with typical resistors and capacitors, where the preset band sits at 1.496 GHz, read 41.5 MHz/V, so the figure depends on where the varactors sit and the model should pass its own lock point. At ss, 25.5 MHz/V is 230 kHz of deviation, which moves the edges by 5.1 ps pp before the loop acts. That is half of the 10 ps limit before the loop's peaking at 10 MHz is added.
