# lpf: shunt capacitance on vctrl above the plan

The loop was designed with C2 = 1.8 pF in total on `vctrl`, together with R = 10 kohm, C1 = 45 pF, Icp = 500 uA, KVCO = 80 MHz/V and N = 32. The filter's own MIM was 0.75 pF, on the assumption that the varactor, the pump and the wires bring about 1 pF. With the offsets held by the followers in `bias`, the vco bench read 2.81 pF on `vctrl` at tt, so C2 came to about 3.6 pF.

## Cause

The inversion-mode slices (`vco-depletion-slices.md`) still load `vctrl` with their whole channel charge. At loop frequencies each gate is held by its offset follower through 7.9 kohm, so `vctrl` sees the gate-to-channel capacitance of every slice, plus the source and drain junctions. That capacitance follows from the tuning range the bands need, and it can't be traded away in the VCO.

## Fix

The MIM in `lpf` shrank from 0.75 pF (19.2 um) to 0.3 pF (12 um). It stays beside the VCO because it also carries the 2.88 GHz ripple that the varactor couples onto `vctrl` from the tank's common mode.

| part of C2, pF | tt | ss | ff |
|---|---|---|---|
| `vctrl_cap_pf` of the vco bench (varactor, 15 fF of VCO wiring) | 2.93 | 2.33 | 2.84 |
| filter MIM | 0.30 | 0.30 | 0.30 |
| filter wire estimate | 0.02 | 0.02 | 0.02 |
| pump output (hand estimate from the cp netlist) | 0.1 | 0.1 | 0.1 |
| total C2 | 3.35 | 2.75 | 3.26 |

With the plan's other loop values, and the gain measured at each lock point, a hand estimate gives margins of 53.3, 54.7 and 53.4 degrees at tt, ss and ff against 60 degrees at 1.8 pF, with unity gain at 1.66, 1.89 and 1.71 MHz. These are estimates. The model takes C2 from the measurement and judges `phase_margin`.

In the transistor loop runs with the smaller MIM, `vctrl` carries about 67, 63 and 82 mV pp at tt, ss and ff (median over 10 ns windows in the last 100 ns, folders /tmp/runs/vco/loop_tt, loop_ss and loop_ff), against about 50 mV pp at tt before.
