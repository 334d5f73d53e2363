# ilfd: quadrature spread from the head devices

With heads of 18/0.15 um and tails of 3.75/0.15 um, benches/ilfd.sp at tt gave quad_error_deg = 2.78 in mismatch sample 1. A scratch copy that also wrote the ring nodes gave 5.1 degrees at the outputs in sample 2, with 2.2 degrees already at the ring nodes.

To find the devices that matter we put a 10 mV source in series with one gate at a time and ran the ring locked at 1.44 GHz at tt. A head moved its output by 1.5 degrees, a tail by 0.3 to 0.6, and every ring and latch device by 0.3 or less. Each head times the rising edge of its own node, and its 57 fF coupling was not much larger than its gate.

The heads are now 36/0.15 um behind 206 fF, and the tails 7.5/0.15 um behind 102 fF. Their gates see 0.85 and 0.9 of the VCO swing. The ring and latch devices doubled with them. The same scan now predicts 0.47 to 0.56 degrees rms on each spacing at the clock outputs from the ring alone.

Over the 16 fixed-seed samples at tt, scratch runs of the deck with a stand-in rail for vddc gave 2.97 degrees at worst (sample 3), and 2.81 next (sample 4). In sample 3 the ring nodes alone are within 0.98 degrees, so most of that error arises in the output buffers. The sign-off run with the vddc cell then gave 4.54 degrees at worst (sample 16).

Every ring and injection device is now split into fingers of 2.2 to 3 um (heads nf = 12, ring PMOS nf = 9, latch PMOS nf = 5, ring NMOS nf = 2, tails nf = 3), because the kit's models carry no gate resistance. With the VCO drive (`ilfd-vco-drive.md`) the 16 samples gave 2.85 degrees at worst (sample 15, scratch runs of benches/ilfd.sp with the sign-off seeds). A copy of that run that also wrote the ring nodes showed them within 0.37 degrees, so the buffers still set the spread. The first stage of each buffer chain was 1.2/0.6 um, with 14 and 11 mV of threshold mismatch against the ring's slow edge. It is now 4.8/2.4 um, which adds a few fF of gate to each ring node. With the final buffer the worst of the 16 samples is 1.92 degrees (sample 8), and sample 15 reads 0.94 degrees. The worst duty error over the samples is 0.53 % (sample 16).

Longer ring devices were not needed, since the ring's own spread is under 0.4 degrees, and at ss the trim has only about 10 % of frequency to spare above 720 MHz.
