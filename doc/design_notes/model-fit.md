# Model: block runs behind the fit

The edge-by-edge model (`sampling_clock/model.py`) takes every parameter from short block runs at the corner, made inside the `model` bench through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (`sampling_clock/blocks.py`). Each run drives the cells through their ports by name, so a port that is added or reordered stops the run instead of being wired wrongly.

| run | cells | what the model takes from it |
|---|---|---|
| `pump` | bias, pfd, cp, lpf | preset (operating point with `loop_en` low), UP and DN current at 0.2 to 1.6 V with the PFD driving the pump, reset overlap, R, C1 and the MIM part of C2 from an ac sweep of the filter, the pump's own capacitance on `vctrl` |
| `ring` | vco (off), bias, vddc, ilfd_dac, ilfd, tapbuf, tspc_div16, outbuf | free-running ring at trim codes 0, 3, 6, 9, 12 and 15, the rest interpolated |
| `lock_*` | vddc, ilfd_dac, ilfd, tapbuf, tspc_div16, outbuf, injected through 180 ohm | lock range at the ILFD input (three bisection steps a side), VCO edge to `fb` edge at 1.44 GHz |
| `vco_sweep` | vco, coil, bias, vddc, ilfd_dac, ilfd | every band at 0.4, 0.9 and 1.4 V in one run, 30 ns a point |
| `vco_lock` | the same | gain and capacitance on `vctrl` from a 20 mV step at the lock point, and points 0.2 V either side |
| `vco_start` | the same | `vco_en` to within 0.2 % of the settled frequency |

C2 in the model is the filter's MIM and wire, the pump's output and the varactor's capacitance measured while oscillating. The supply sensitivities come from `supply.sensitivities` at the lock band and `vctrl`.

We read the resistor through the ac sweep, never from the schematic's value, so the fault `tests/faults/filter_resistor.patch` moves R in the model as it does in the circuit.

## Readings that needed care

- The tank's common mode settles with a time constant near 35 ns after the operating point, and the VCO frequency drifts by about 4 MHz over it. A 20 mV step taken 100 ns after the start read 54 MHz/V instead of 83. The step now waits 250 ns.
- The varactor charge keeps creeping for at least 100 ns after a step, so the capacitance depends on when it is read. We take the charge 100 ns after the step with the leak before the step removed, which is the time scale of a 2 MHz loop. At tt this gives 1.90 pF, against 2.81 pF from the vco bench, which reads later and corrects differently.
- The first `ring` runs used all 16 codes for 24 ns each and cost 74 s. Six codes over 16 ns agree with the long runs within 0.2 %, and the curve is close to straight, so the other codes are interpolated.
