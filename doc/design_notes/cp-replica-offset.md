# cp: servo offset showed up as 1.5 % mismatch

The first servo amplifier had one folded branch, with the other input drain tied to VDD and a fixed 5 uA sink on dn_gate. Its balance depended on the ratio of a PMOS fold source, an NMOS sink and the tail, so it held the replica node 11 to 16 mV below vctrl. The dummy buffer sat 5 mV above. The difference drove about 0.5 uA through the 37 k resistor between the replica node and dummy, and that current lands in the replica NMOS. benches/blocks/cp.sp at tt read DN 1.4 to 1.5 % above UP at every level, and the same at ss and ff.

The servo now uses the same folded stage as the buffer, with both fold branches, cascodes and an NMOS mirror whose output is dn_gate. The diode and the output both sit near 0.69 V, so the stage is balanced. The replica node settles within 1 mV of vctrl, and the mismatch fell to 0.6 % at tt, 0.7 % at ss and 1.0 % at ff. The doubled gain rang on a 20 mV vctrl step, so the tail was halved to 5 uA, which gives a smooth step at every corner.
