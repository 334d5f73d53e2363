# Loop bench: one run with the reference drawn in mid-run

The loop bench used to run ngspice twice from t = 0. A 400 ns start pass with the pump off found the feedback edges at the preset, and a lock run repeated the same start with the reference 1 ns ahead of every feedback edge and went on for 2.5 us after `loop_en`. In the clean-clone sign-off run this took 27.1, 25.6 and 28.5 minutes at tt, ss and ff, of which about 3.2 minutes a corner were the start pass.

The bench now makes one run:

- The run pauses at 360 ns (`stop when time`), takes half the mean `vddc` over the second half of the start as the feedback threshold, and waits for the next rising feedback edge with two `stop when` conditions on `v(fb)`.
- At that pause the edge is measured (`meas ... rise=LAST`), and the reference and `loop_en` sources are loaded with new PWL vectors by `alter`. The reference rises 1 ns before each later feedback edge would if the period stayed at 1/45 MHz, and `loop_en` rises 2 ns after the measured edge. The run then resumes until 2.2 us after `loop_en`.
- The reference stays low through the start. The PFD is held in reset while `loop_en` is low, so the reference edges of the start pass never reached the pump.
- Every `meas` is preset and tested in the control block, and a failed one ends the run with `loop_failed` in the log. Python then checks the table: at least 4 feedback edges in the second half of the start, the last three periods before the pump within 1 % of a reference period, `loop_en` 2 ns after the last of them, the first reference edge where it was drawn, and the run's end 2.2 us after `loop_en`.
- Only the recorded nodes and the supply current are saved.

At 360 ns the aligned feedback edge is the same one as in the two-pass bench at every corner (369.3, 372.7 and 369.7 ns), so the phase record starts where it did.

## Altered sources lose their breakpoints

In a scratch deck (RC loads on a PWL and a PULSE source, 2 ns maximum step) sources altered at a pause kept their new values but set no breakpoints. Neither new edge became a time point, and the crossings were read 63 ps late on the PWL source and 650 ps late on the PULSE source. A `stop when time` pause on a new corner landed exactly, but the corners after it were still missed.

A PWL source sets its next breakpoint only when an accepted time point falls on one of its own corners. A redrawn source whose corners are all new never gets one. Both sources therefore start with idle corners every 1 ns from 361 to 404 ns, and each redrawn vector keeps the first idle corner after the pause. From there the breakpoints follow the new corners. In the 360 ns transistor runs every one of the 394 reference corners is a time point, and the first reference edge crosses mid-supply 0.7 ps after the middle of its drawn ramp at every corner.

## Start length

With a 225 ns start the first runs (`/tmp/runs/loop/a_{tt,ss,ff}`, schematic) gave every transistor figure, but the model comparison stopped with "the aligned edge comes before the VCO has started". The model counts its VCO as started 0.23 to 0.25 us after `vco_en` and wants the aligned edge two reference cycles later. A 300 ns start (`/tmp/runs/loop/b_*`) passed that test, but moved `model_error_pct` from 19.55 to 20.12 % at tt and from 20.44 to 20.93 % at ff, because the record then began 65 ns earlier in the VCO's start-up drift. The start is now 360 ns, which keeps the aligned edge of the earlier records.

## Run length

The drift test was read again on the 360 ns runs, cut at earlier ends (schematic, `/tmp/runs/loop/c_*`).

| time after `loop_en` | tt drift | ss drift | ff drift |
|---|---|---|---|
| 2.00 us | 5.5 ps | -4.0 ps | 2.3 ps |
| 2.10 us | 2.9 ps | -3.4 ps | 1.2 ps |
| 2.20 us | 1.6 ps | -2.7 ps | 0.4 ps |

At tt the drift falls with the loop's own settling, and at ss it falls with the time since `vco_en`. A 225 ns start gave -3.1 ps at ss 2.2 us after `loop_en`. We keep 2.2 us, which leaves ss at about half the 5 ps limit.

## Results

Schematic, `signoff sim signoff/sampling_clock.toml loop --corner C`, runs in `/tmp/runs/loop/c_{tt,ss,ff}`. The earlier figures are those of the clean-clone sign-off run.

| figure | tt | ss | ff | two-pass bench, tt / ss / ff |
|---|---|---|---|---|
| `lock_phase_ps` | 23.8 | 0.89 | 24.8 | 25.5 / 2.77 / 24.7 |
| `lock_drift_ps` | 1.55 | 2.71 | 0.39 | 1.33 / 1.25 / 0.05 |
| `power_mw` | 14.01 | 12.37 | 15.67 | 14.01 / 12.37 / 15.67 |
| `clk_quad_error_deg` | 0.088 | 0.113 | 0.084 | 0.088 / 0.092 / 0.086 |
| `clk_duty_error_pct` | 0.138 | 0.549 | 0.972 | 0.138 / 0.549 / 0.971 |
| `model_error_pct` | 19.58 | 13.44 | 20.38 | 19.55 / 13.97 / 20.44 |
| ngspice CPU minutes | 10.3 | 9.9 | 10.8 | |

The run now simulates about 2.57 us against 3.27 us for the two passes together.
