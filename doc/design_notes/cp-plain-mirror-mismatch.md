# cp: plain mirrors could not match UP and DN at 1.4 V

The first pump had no servo. UP was a x10 copy of the icp diode, and DN a x10 NMOS mirror fed by a 1x PMOS leg of the same diode. A DC sweep of these mirrors with their switches (a scratch deck, not kept) gave, with L = 2 um and 1000 um of UP width, a mismatch of +2.9 % at 0.4 V and -11.8 % at 1.4 V at ss (1.71 V, 85 C). The tt and ff sweeps ended at -5.7 % and -5.1 %.

The cause is headroom. At 1.4 V and 1.71 V the UP source and its switch share 0.31 V, so the UP device leaves saturation while the DN device gains Vds. Channel-length modulation then moves the two currents in opposite directions. A wider or longer UP device only delays the knee: 2000 um at L = 4 um still lost 4.6 % at 1.4 V.

We added a replica branch at 1/10 of UP and DN with always-on switches, and a folded servo amplifier that drives dn_gate so that the replica node sits at vctrl. DN then follows UP wherever UP stands, and benches/blocks/cp.sp reads 0.6 % at tt, 0.7 % at ss and 1.0 % at ff. The absolute current still falls at 1.4 V (475 uA at ss), and both currents fall together.
