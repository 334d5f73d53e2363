# Loop bench: PFD starts a cycle behind

The first behavioural closed loop pulled `vctrl` to -3.4 V as soon as `loop_en` rose, and never locked.

The start pass gave the reference edges only from halfway through the run, 1 ns ahead of each feedback edge. The divider had already run for 300 ns by then, so the DN flip-flop was set by the first feedback edge and the PFD settled into the state where feedback leads by 21 ns, not the one where the reference leads by 1 ns. Both states repeat every cycle, so nothing corrected it before the pump came on, and the pump then saw a full-cycle DN error.

The fix is in `sampling_clock/loop.py`: every feedback edge of the start pass gets its reference edge 1 ns earlier, from the first one on, so the PFD never sees two feedback edges without a reference edge between them. Shown by the behavioural loop at tt, which then settled to 3 ps within 1 us.
