# ilfd: resistive bias lost the trim range over temperature

The first trim ladder set vbn and vbp as fixed fractions of vddc. It covered 720 MHz at the three sign-off corners, but scratch runs of benches/ilfd.sp away from their temperatures showed the problem. At tt and -40 C the ring reached only 389 MHz at code 15, and at ff and 27 C code 1 already gave 747 MHz.

Heads and tails run 0.2 to 0.3 V above threshold, where the ring has its strongest injection. The threshold moves by about 0.1 V from -40 to 85 C, so a fixed gate voltage changes their current several times over.

The ladder now sets a current into a diode-connected copy of the tail. A mirror draws the head reference from a diode-connected copy of the head, so the gate bias follows the threshold and the head current keeps a fixed ratio to the tail current. With that ladder (then 10 uA at code 0 and 0.75 uA a step, with references of 0.5/0.15 um and 1.2/0.15 um) the code nearest 720 MHz fell between 2 and 14 at tt, ss, ff, ss at -40 C and ff at 85 C and 1.71 V, in scratch runs with a stand-in rail for vddc.

The references were later enlarged for matching and the ladder current raised (`ilfd-trim-reach-mismatch.md`). The crossings at ss and -40 C and at ff, 85 C and 1.71 V have not been rerun with those sizes.
