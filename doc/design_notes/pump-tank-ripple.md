# Pump bench: the tank ripple on vctrl hid the reference ripple

The pump bench reads the reference spur from the ripple on `vctrl` in lock, with the VCO running so that its varactors load the filter. The first version took one reference cycle of `vctrl` and gave spurs that moved 7.9 dB from one cycle to the next at ss (`python3 -m sampling_clock.pump --corner ss`, schematic).

- The tank swing reaches `vctrl` through the varactors, about 15 mV at 1.45 GHz, ten times the reference ripple. The VCO runs free in this bench, a few MHz from 32 times the reference, so that component does not cancel over a reference period. A moving average over one measured tank period now removes it before the harmonic is taken.
- The pump's charge still differs by a few fC from cycle to cycle, because the free-running tank meets each pump pulse at another phase. In the locked loop that phase is fixed. The harmonic is therefore taken over four reference cycles, and two such windows must agree within 1.5 dB. The bench prints the worse of the two.
- A drift of `vctrl` left from the start adds a ramp, which has a fundamental of its own. It is fitted from the means of the two windows and taken out.

With these, the two windows agreed within 0.64 dB at tt and 0.92 dB at ss.
