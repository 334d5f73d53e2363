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

## Longer run

The redrawn reference is now composed in pieces of 48 points and copied into place value by value, so no control line of the deck is longer than about 1,400 characters (`tests/test_loop.py` loads the whole 2.8 us shape through ngspice and compares it point by point). The loop runs 2.8 us after `loop_en` at every corner.

At ss on the extraction (`signoff sim signoff/sampling_clock.toml loop --corner ss`, run `loop28_ss`, outside the clean-clone run) the loop settles. The mean of each 10-cycle window of `loop_phase.txt`:

| time after `loop_en` | mean phase error | move from the window before |
|---|---|---|
| 2.09 us | -2.0 ps | -10.4 ps |
| 2.31 us | -8.5 ps | -6.4 ps |
| 2.53 us | -12.3 ps | -3.8 ps |
| 2.76 us | -14.3 ps | -2.1 ps |

The bench prints `lock_drift_ps` 2.05, `lock_phase_ps` 15.0 (`lock_corners`, at most 50), `model_error_pct` 12.6 (`model_agreement`, at most 20), `vctrl_final_v` 1.102, `clk_quad_error_deg` 0.26 and `clk_duty_error_pct` 0.86. The corner took 34.3 ngspice minutes, against 30.7 for the 2.2 us run at ss in the clean-clone run of eabfa78; the machine was fully loaded during both.
