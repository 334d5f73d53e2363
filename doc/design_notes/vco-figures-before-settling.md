# vco: figures read before the VCO had settled

The vco bench read its tuning table 10 ns before the end of 35 ns band slots, so 25 to 100 ns after each band or level change. The gain and the `vctrl` capacitance came from 200 to 400 ns runs, pushing from 200 ns runs started at power-up, and `start_us` could not exceed 1.45 us, the length of its run. The design review (T6) found that none of these figures showed whether the VCO had settled, and the loop presets came from that table.

## Fix

Every frequency is now read from two back-to-back windows of whole cycles at the end of a hold, and the figure is refused when the windows disagree by more than a tolerance. A refused figure is not printed, so its row fails, and the log gives the difference.

| run | hold | windows | tolerance |
|---|---|---|---|
| band sweep, 8 bands at 1.4, 0.9 and 0.4 V | 70 ns after a band change, 130 ns after a level change or a change of bit 2, 300 ns for the first slot | 2 x 25 cycles | 0.3 MHz |
| lock run, `vctrl` 25 mV below and above the lock point, then VDD 50 mV down and up | 1.6 us after `vco_en` for the first, 250 ns for the others | 2 x 40 cycles | 20 kHz |
| charge on `vctrl` after the 50 mV step | 250 ns | 2 x 38 ns | 2 % of the step's charge |

- The band sweep only needs the ends and the middle of the control range. `f_low_ghz`, `f_high_ghz` and `overlap_mhz` come from 0.4 and 1.4 V, and the band search looks at 0.9 V.
- The lock point is first estimated on the parabola through the lock band's three levels, and the lock run steps `vctrl` across it. `lock_vctrl_v` then comes from the measured gain, so it is exact to the first order.
- `start_us` compares 10-cycle windows with the settled frequency of the first hold, 1.6 us after `vco_en`. A start-up that misses the 1.4 us limit therefore still reads as a number, up to 1.5 us, and a VCO still moving in the last 100 ns before the step gives no figure.
- The offset pickup is read in the same run, 20 to 60 ns after the `vctrl` step against the 40 ns before it.

## A rounding trap

The first version read each window from two absolute crossing times. ngspice keeps 7 digits of a `meas` result, so 1.6 us into a run a crossing is rounded to 1 ps, which is 52 kHz on a 40-cycle window at 1.44 GHz. Every hold of the tt run was refused at 51.6 to 52.0 kHz, and the band sweep showed a scatter of about 0.1 MHz (`/tmp/runs/vco/v2_tt`, schematic). Each window is now a single trig-targ `meas`, whose result is the window length itself.

## Cost

| corner | CPU minutes |
|---|---|
| tt | 6.9 |
| ss | 6.9 |
| ff | 7.3 |

The band sweep is 2.2 us and the lock run 2.4 us of simulated time. These come from `signoff sim signoff/sampling_clock.toml vco --corner tt|ss|ff` (user time, folders /tmp/runs/vco/v3_tt, v3_ss and v3_ff).
