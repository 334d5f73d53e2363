# Transistor loop: PFD wakes in the DN state

The first transistor loops at tt (with the pump side on transistors, then every block) pulled `vctrl` to about 0 V as soon as `loop_en` rose. The loop slipped cycles for 0.85 us, recovered, and at the end of the 2 us window was still 250 to 390 ps off (run `python3 -m sampling_clock.loop --corner tt --transistors all`, schematic).

The PFD's DN flip-flop came out of the DC operating point set. With the pump off, nothing clears it, and a tri-state PFD is stable in both readings of a 1 ns lead: reference 1 ns ahead (short UP pulses) or feedback 21 ns ahead (DN held from each feedback edge to the next reference edge). It stayed in the second one, so the pump saw a full-cycle DN error. The PFD, pump, filter and bias alone did not show it, because there the reference came first from the operating point on.

- Bench, until the design fix below: the loop bench gave the reference one extra edge half a cycle before the last aligned pair, which left the PFD idle whichever state it woke in, so the pump saw the 1 ns step alone.
- Design: a real part starts the same way, so the PFD is now held in reset while `loop_en` is low, through a `loop_en` input on `pfd` (`pfd-reset-on-loop-en.md`). The loop bench no longer adds its extra reference edge.
