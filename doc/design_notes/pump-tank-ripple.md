# Pump bench: the tank ripple on vctrl hid the reference ripple

The pump bench reads the reference spur from the ripple on `vctrl` in lock, with the VCO running so that its varactors load the filter. The first version took one reference cycle of `vctrl` and gave spurs that moved 7.9 dB from one cycle to the next at ss (`python3 -m sampling_clock.pump --corner ss`, schematic).

- The tank swing reaches `vctrl` through the varactors, about 15 mV at 1.45 GHz, ten times the reference ripple. The VCO runs free in this bench and is not locked to 32 times the reference, so that component does not cancel over a reference period. A moving average over one measured tank period now removes it before the harmonic is taken.
- The pump's charge still differs by a few fC from cycle to cycle, because the tank is not locked to the reference and meets each pump pulse at another phase. The harmonic is therefore taken over four reference cycles, and two such windows must agree within 2 dB. The bench prints the worse of the two.
- `vctrl` still drifts by 170 to 300 uV a cycle at the end of the run. The drift did not follow the phase error: a second run with the phase moved by 48 ps to cancel it at ss drifted just as much, so it is a slow start of the varactor bias and not a pump charge. The drift is fitted from the means of the two windows and taken out as a ramp, because a ramp has a fundamental of its own.

## Results

`signoff sim signoff/sampling_clock.toml pump --corner C`, schematic. The VCO gain is the slope of the tuning curve of the loop's preset band at the lock point, from the same bench run. The static offset is where the PFD and pump, with clean 100 ps edges and `vctrl` held at the lock point, deliver the current that the VCO run read into the VCO.

| corner | spur_dbc | windows differ | lock vctrl | VCO gain | UP / DN over 2 ns | static offset | CPU |
|---|---|---|---|---|---|---|---|
| tt | -64.8 dBc | 0.37 dB | 0.835 V | 78.4 MHz/V | 501.5 / 509.2 uA (-1.5 %) | +41 ps | 2.15 min |
| ss | -62.2 dBc | 0.90 dB | 1.157 V | 49.7 MHz/V | 434.9 / 434.4 uA (+0.1 %) | +29 ps | 2.08 min |
| ff | -50.4 dBc | 0.44 dB | 0.901 V | 87.4 MHz/V | 589.1 / 600.4 uA (-1.9 %) | +53 ps | 2.41 min |

The spur is 6 dB lower at the 720 MHz outputs. The offset and the ripple are both largest at ff, where the VCO run reads 0.94 uA into the VCO and the pump feeds it with UP pulses 53 ps longer than DN.

## Later change

The ripple run now divides `ref` and `fb` from the tank, so the tank meets every pump pulse at one phase, and the bench takes the worst of four such phases at each corner. The moving average over one tank period and the ramp fit stay. The table above is from the free-running bench. The cause and the figures of the change are in `pump-spur-settling.md`.
