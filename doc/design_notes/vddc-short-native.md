# vddc: short native follower gave too little rejection

The first follower was the native NMOS (nfet_03v3_nvt) at L = 0.5 um, 1000 and 2000 um wide, with the gate RC-filtered from VDD and 200 pF on the rail. A prototype deck of that follower with a 250 ohm load (AC, 1 V on VDD) gave 12 to 17 dB of rejection at 10 MHz at tt, ss and ff, against the 20 dB that the rail needs.

The cause is the native's own gain. In the 0.5 to 0.6 um model bin its gm/gds is only 5 to 7 at the 0.2 to 0.3 V of Vds that a 1.5 V rail leaves, because of drain-induced barrier lowering. The drain then feeds about 1/(gm/gds) of the supply ripple straight to the source, whatever the gate filter does. A wider device does not help, since gm/gds in weak inversion is set by the same barrier lowering.

The fix is L = 0.9 um, the longest bin of the device, where gm/gds is 13 to 14 at Vds of 0.25 to 0.3 V. The device is made 8000 um wide (160 fingers of 50 um) so that Vgs stays near 0.27 V at 6 mA and the rail stays near 1.5 V at 1.8 V. With the gate cap of the next note, benches/blocks/vddc.sp gives 21.2 to 23.0 dB at tt, ss, ff and both crossings.
