# ilfd: high lock edge short at ss

With the 5:1 sizing and 30 fF couplings, benches/ilfd.sp at ss gave lock_high_ghz = 1.9075 against the 2.04 GHz that the one-sided range of 300 MHz needs (2.24 at tt). Larger head couplings (44 fF) or a latch at 0.3 of the ring inverter did not lock at 2.04 GHz at ss either (scratch runs of the same deck).

At 1.45 V and 85 C the stack of head, PMOS, NMOS and tail cannot carry each node across in the half input period that 1.02 GHz leaves, even at the injection peaks. The trim had placed the ring at 720 MHz with its heads and tails well above threshold, so the 0.3 V swing from the VCO was a small part of their gate drive.

We scaled the ring and the injection devices by 1.5, then by 2, with the couplings grown to keep about 0.8 of the swing at the gates. The trim now reaches 720 MHz at a lower overdrive, where the same swing moves the current further. lock_high_ghz at ss rose to 2.07 and then to 2.40 in the final version.

The lock search now drives the ring at the VCO's own swing (`ilfd-vco-drive.md`), which is larger than the old sines. With the final sizes it gives lock_high_ghz = 2.64 at ss, and the low edge lies below 0.2 GHz, the lowest frequency that the search tries (`signoff sim` of the ilfd bench at ss, schematic).
