# vco: the varactor tuned backwards at high vctrl

The first slices were pfet_01v8 devices with source, drain and well on vctrl and the gate coupled to the tank through MIM, biased from vvarK. A band sweep of the first-cut VCO at tt (offsets 0.45, 0.75 and 1.05 V, band 0) gave 1.3128 GHz at vctrl = 1.2 V and 1.3070 GHz at 1.6 V, so the gain changed sign inside the pump's range.

The cause is inversion. With the source and drain on vctrl, holes reach the surface once vctrl is about 0.55 V above the gate bias, and the lowest slice (vvar1) gets there near 1.0 V. The large-signal capacitance of one slice then rose again, from 20 fF at vctrl = 1.2 V to 32 fF at 1.6 V (a 10/0.5 device with vvarK = 0.75 V and 0.5 V peak on the tank side).

The fix ties source and drain to VSS and leaves the well on vctrl. No channel can form, because the diffusions sit below the well, and the capacitance now falls monotonically through 1.6 V, where the same device reads 14 fF. A version of benches/blocks/vco_slice.sp showed both hookups for the middle slice at tt. The pfet slices were later replaced by native nfet slices in inversion (`vco-depletion-slices.md`), and the deck now shows those.
