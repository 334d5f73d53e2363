# vco: slow frequency settling through the offset nodes

In benches/vco.sp at tt, ss and ff, start_us read 1.44 us, the length of the run, so the frequency never came within 0.2 % of its settled value. A start-up run with node averages every 100 ns showed vvar3 at 1.54 V just after vco_en rose and still 0.25 V high 1.1 us later, while vtail had settled by 0.35 us.

The tank's common mode rises by about 0.5 V when the tail turns on. The slice coupling capacitors (1.7, 4.4 and 7.0 pF in total on vvar1, vvar2 and vvar3) pass that step to the gates, and the charge returns through the 7.9 k gate resistors into the offset string. vvar3 sees about 120 k of string resistance, so it recovers with a time constant near 1 us. Smaller common-mode moves, for example a band change, cause the same slow drift.

With ideal offset sources and the real vtail at tt, the frequency is within 0.2 % of its final value 0.3 us after vco_en. The VCO side can't remove this, because every slice must couple its gate to the tank. The offsets need a source resistance of about 7 k or less (a 50 ns time constant with the slice capacitance), and that change belongs to the bias block.

The offsets are now driven by source followers of under 1 k (`bias-offset-source.md`), and `start_us` at tt reads 0.23 us in the vco bench.
