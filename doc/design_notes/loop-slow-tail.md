# Transistor loop: a slow tail after the phase step

With every block on transistors and the PFD left idle before the pump came on, the loop settled at tt and ss, but not within 50 ps in the 2 us window (run `signoff sim signoff/sampling_clock.toml loop --corner tt,ss,ff`, schematic). At tt the error crossed zero 1.2 us after `loop_en`, rose to 115 ps and was falling by about 7 ps each 130 ns at the end (106.7 ps). At ss it fell from 1 ns to 200 ps in 0.7 us and then crept to 110 ps.

Through the whole tail `vctrl` ramps (0.76 to 0.80 V at tt), so the VCO is drifting and the loop follows it. A type-II loop follows a frequency ramp with a constant phase error, and that error is the tail. The drift has the same cause as the `vco_start` miss. The tank's common mode steps when the tail turns on and kicks the varactor offsets through the slice coupling caps, and the 120 kohm offset string recovers with a time constant near 1 us. The ring and divider delays also move while `vddc` settles, for 2.6 to 3.5 us.

The fix is an offset source of 7 kohm or less in `bias`, which the vco bench showed settles the VCO within 0.3 us with ideal offsets. `lock_typical` and `lock_corners` stay in `signoff/pending` with these figures until it is in.

The offsets are now driven by source followers in `bias` (`bias-offset-source.md`). The same 2 us loop run at tt then ends 8.5 ps off, and the error is inside 50 ps about 1 us after `loop_en`.
