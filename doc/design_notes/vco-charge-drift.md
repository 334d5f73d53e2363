# vco bench: the charge check read a steady leak as a step still moving

In the clean-clone sign-off run of eabfa78, with the ILFD simulated from its extraction, the vco bench refused its lock figures at tt and ff: the charge drawn from `vctrl` moved by 2.83 % (tt) and 2.47 % (ff) of the step between its last two 38 ns windows, against 2 %. ss read 1.73 %. Because `start_us` is printed only with the other lock figures, the row `vco_start` got no value at tt and ff.

The windows 60 ns apart before the step show a steady drift of the charge (at tt, 1.14e-14 C then 6.06e-15 C, about -5.3e-15 C in 60 ns), which `vctrl_cap_pf` already takes out. The check compared the two windows after the step raw, so 40 ns of that drift (-3.55e-15 C) counted as settling: the raw move was -4.46e-15 C, of which -0.91e-15 C is left with the drift taken out, 0.67 % of the step.

The check now takes out the same drift as the figure and compares the move with the drift-corrected step, against the same 2 %. Its tolerance is unchanged. The runs of the vco bench at tt and ff with it are named below; they were made outside the clean-clone run, which tested the old check.

The run of the repaired bench is recorded below once it has ended.
