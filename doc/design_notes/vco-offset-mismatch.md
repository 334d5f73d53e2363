# vco: low gain with the bias block's offsets

The slices were first sized for offsets of 0.65, 0.95 and 1.25 V with pfet_01v8 devices. The bias block delivers 0.49, 0.78 and 1.08 V at tt. A shortened copy of benches/vco.sp (real bias, no ILFD) at tt put the lock point in band 4 at 0.97 V with 44 MHz/V, because the steep part of the C-V curve then sat below 0.8 V.

Each slice's capacitance falls over about 0.5 V on either side of its knee, and the knee sits near vvarK minus 0.2 V for pfet_01v8. We changed the slices to pfet_01v8_hvt, which moves the knee up by about 0.1 V, and weighted them 0.4 : 1 : 1.6 toward the upper offset. With ideal sources at the bias block's offsets, the gain at 1.44 GHz is about 83 MHz/V at tt (lock near 0.81 V) and 78 MHz/V at ff.

With the real bias block in benches/vco.sp the lock-point gain is 86 MHz/V at tt and 85 MHz/V at ff, but 58 MHz/V at ss, where the lock point sits at 0.99 V. There the knee has moved down about 0.1 V with temperature, and the offsets have fallen to 0.46, 0.76 and 1.05 V. At the crossing ff, 85 C and 1.71 V the bias block gives 0.31, 0.61 and 0.91 V, and a sweep with those offsets puts the lock point at 1.12 V with about 40 MHz/V.

In sweeps with ideal offset sources, offsets of 0.6, 0.9 and 1.2 V that stay fixed over corners keep the lock-point gain between 80 and 85 MHz/V at tt, ss and ff. Tracking +|Vtp| moves the knee the wrong way for this varactor, because the device knee itself already rises about 0.1 V from 27 to -40 C.

The remaining fix belongs to the bias block: offsets near 0.6, 0.9 and 1.2 V, flat over process and temperature. Until then the ss gain stays below the 64 MHz/V that a 20 % window allows.

The pfet slices were later replaced by native nfet slices in inversion (`vco-depletion-slices.md`). Their knees follow the bias block's offsets within 0.03 V at every corner, and the lock-point gain is now 73.8, 82.9 and 76.1 MHz/V at tt, ss and ff.
