# cp and pfd: slow switch edges bent the transfer near zero

Two versions of the switch drive gave more charge per picosecond near zero phase error than at 1 ns.

- With skewed gate drivers (weak pull-ups, meant to make each switch turn on before its partner turns off), the off-going switch gate rose over about 800 ps. Its gate capacitance fed charge into up_src, and that charge left through the on switch into vctrl. An isolated UP pulse delivered 553 uA per added picosecond against 502 uA of static current (scratch deck driving cp alone from PWL sources, tt).
- With matched drivers but the first PFD output stage (2/4 um inverter and 1/2 um pass gate into 30 fF of pump input), edges near 100 ps left the late pulse narrower and the early one wider. PFD and pump together gave 1.3 times the large-signal gain at 20 ps (same deck driven by the PFD, tt).

The fix is fast, matched edges everywhere: 8/6 um NAND and 3/16 um NOR drivers in the pump, and a 6/12 um inverter with a 3/6 um pass gate at the PFD outputs. The gate charge of the two switches then cancels on the source node. benches/blocks/pfd.sp now gives a small-signal gain 1.08 times the ±1 ns gain at tt, ss and ff, with the transfer within 1.7 % of the straight line.
