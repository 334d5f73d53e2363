# vddc: gate filter cap too small for the wide follower

With the follower at L = 0.9 um and 8000 um, a gate filter of two 10 k sections with about 22 pF each gave 17.5 dB at tt and 17.7 dB at ss. The run was a prototype of the vddc testbench (250 ohm load, 720 MHz square of +-3 mA, 18 mV pp at 10 MHz on VDD).

The wide follower has a few pF of gate-drain overlap capacitance. It couples the VDD ripple onto the gate in phase with the drain-conductance path, so the two add on the rail. The RC pole of the filter does not remove this term, because it is a capacitive divider and not a low-pass path.

The gate cap was raised to 126 pF (nfet_01v8, 4000/4) against VSS and the filter became one 5 k resistor, which keeps the settling time near 3 us. benches/blocks/vddc.sp then gives 22.2 dB at tt, 22.3 dB at ss and 22.2 dB at ff.
