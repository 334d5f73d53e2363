# pfd: reset gate on the Q nodes doubled the gain near zero

The first cut drove the reset NAND straight from the two Q nodes, with no further delay, and gave a 280 ps overlap at tt. benches/blocks/pfd.sp at tt then read 44 uA/ns of small-signal gain against 21 uA/ns at ±1 ns, so the loop would have seen twice the pump current near lock.

The later Q edge always fires the NAND, and the NAND output swing couples back through its input capacitance, which slows that Q edge. The early Q edge is slowed only when both arrive together. Near zero phase error the late pulse therefore loses width and the early one does not. A two-inverter delay after the NAND brought the PFD part of the error down to about 1.15 times, because the flip-flops then settle before the reset.

Each Q now drives only a small sense inverter, and the reset is a NOR of the two sense outputs followed by a driver inverter. The overlap grows to 396 ps at tt (499 ps at ss, 312 ps at ff), which is longer than the 200 ps we aimed for. We kept it because each shorter version bent the transfer. The small-signal gain is now 1.08 times the large-signal gain at every corner.
