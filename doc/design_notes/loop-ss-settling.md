# Loop at ss: not settled within 2.2 us with the drawn ILFD

In the clean-clone sign-off run of eabfa78 (`.ci/run`, the ILFD simulated from its extraction and the trim ladder moved up for it), the loop bench at ss refused its lock figure: the mean phase error still moved 9.0 ps from one 10-cycle window to the next at the end of the 2.2 us after `loop_en`, against 5 ps. tt and ff settled (`lock_drift_ps` 2.04 and 0.10).

The cause is the start, not the loop's damping. The drawn cell loads each VCO bus with about 48 fF where the schematic carried 5 fF, and the VCO runs about 9 MHz lower. At ss the vco bench now locks band 1 at `vctrl` = 1.105 V against 0.999 V before, so the loop, which starts from the pump's preset, slews `vctrl` about twice as far, and the phase error it gathers meanwhile is larger. The phase record of that run (`loop_phase.txt`, mean of each 10-cycle window):

| time after `loop_en` | mean phase error | move from the window before |
|---|---|---|
| 0.90 us | 305.2 ps | -225.2 ps |
| 1.46 us | 57.8 ps | -64.7 ps |
| 1.90 us | 8.4 ps | -17.1 ps |
| 2.12 us | -2.0 ps | -10.4 ps |

The error decays by about 0.78 each 110 ns, the time constant of R C1 (0.46 us), so it needs about 0.35 us more to move less than 5 ps a window.

A run of 2.8 us after `loop_en` was tried at ss (`signoff sim signoff/sampling_clock.toml loop --corner ss --out build/post/loop_ss`, run outside the clean-clone run). ngspice refused the redrawn reference: the `compose` line that carries its shape grew to 10,044 characters for the 129 reference cycles, and ngspice read it as an invalid expression (`RHS "ref_shape + fb_aligned * ref_mask" invalid`), so the reference stayed idle and the run was void. The deck keeps 2.2 us, and `lock_corners` and `model_agreement` stay unmet at ss, in `signoff/pending`. The next attempt is a longer run with the shape composed in pieces, or a start nearer the lock point at ss.
