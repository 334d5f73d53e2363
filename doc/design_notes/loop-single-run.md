# Loop bench: one run with the reference drawn in mid-run

The loop bench makes one ngspice run, with the pump off through a 360 ns start and on for the last 2.2 us:

- The run pauses at 360 ns (`stop when time`), takes half the mean `vddc` over the second half of the start as the feedback threshold, and waits for the next rising feedback edge with two `stop when` conditions on `v(fb)`.
- At that pause the edge is measured (`meas ... rise=LAST`), and the reference and `loop_en` sources are loaded with new PWL vectors by `alter`. The reference rises 1 ns before each later feedback edge would if the period stayed at 1/45 MHz, and `loop_en` rises 2 ns after the measured edge. The run then resumes until 2.2 us after `loop_en`.
- The reference stays low through the start. The PFD is held in reset while `loop_en` is low, so reference edges before `loop_en` would never reach the pump.
- Every `meas` is preset and tested in the control block, and a failed one ends the run with `loop_failed` in the log. Python then checks the table: at least 4 feedback edges in the second half of the start, the last three periods before the pump within 1 % of a reference period, `loop_en` 2 ns after the last of them, the first reference edge where it was drawn, and the run's end 2.2 us after `loop_en`.
- Only the recorded nodes and the supply current are saved.

This replaces two runs from t = 0. A 400 ns start pass found the feedback edges at the preset, and a lock run repeated the same start with the reference 1 ns ahead of every feedback edge and went on for 2.5 us after `loop_en`. In the clean-clone sign-off run the two took 27.1, 25.6 and 28.5 minutes at tt, ss and ff, of which about 3.2 minutes a corner were the start pass.

At 360 ns the aligned feedback edge is the same one as in the two-pass bench at every corner (369.3, 372.7 and 369.7 ns), so the phase record starts where it did.

## Altered sources lose their breakpoints

In a scratch deck (RC loads on a PWL and a PULSE source, 2 ns maximum step) sources altered at a pause kept their new values but set no breakpoints. Neither new edge became a time point, and the crossings were read 63 ps late on the PWL source and 650 ps late on the PULSE source. A `stop when time` pause on a new corner landed exactly, but the corners after it were still missed.

A PWL source sets its next breakpoint only when an accepted time point falls on one of its own corners. A redrawn source whose corners are all new never gets one. Both sources therefore start with idle corners every 1 ns from 361 to 404 ns, and each redrawn vector keeps the first idle corner after the pause. From there the breakpoints follow the new corners. In the 360 ns transistor runs every one of the 394 reference corners is a time point, and the first reference edge crosses mid-supply 0.7 ps after the middle of its drawn ramp at every corner.

## Start length

With a 225 ns start the first runs (`/tmp/runs/loop/a_{tt,ss,ff}`, schematic) gave every transistor figure, but the model comparison stopped with "the aligned edge comes before the VCO has started". The model counts its VCO as started 0.23 to 0.25 us after `vco_en` and wants the aligned edge two reference cycles later. A 300 ns start (`/tmp/runs/loop/b_*`) passed that test, but moved `model_error_pct` from 19.55 to 20.12 % at tt and from 20.44 to 20.93 % at ff, with the record beginning 65 ns earlier in the VCO's start-up drift. The start is now 360 ns, which keeps the aligned edge of the earlier records.

These runs used the earlier step fit, which modelled the VCO's start. The step fit now takes the VCO as settled when the pump comes on (`model-loop-agreement.md`), so the 225 ns refusal no longer applies. A shorter start was not tried with it, and 360 ns stays.

## Run length

The drift test was read again on the 360 ns runs, cut at earlier ends (schematic, `/tmp/runs/loop/c_*`).

| time after `loop_en` | tt drift | ss drift | ff drift |
|---|---|---|---|
| 2.00 us | 5.5 ps | -4.0 ps | 2.3 ps |
| 2.10 us | 2.9 ps | -3.4 ps | 1.2 ps |
| 2.20 us | 1.6 ps | -2.7 ps | 0.4 ps |

At tt the drift falls with the loop's own settling. At ss it also depends on how long the VCO has run, and with a 225 ns start ss was still at -3.1 ps 2.2 us after `loop_en`. We keep 2.2 us, which leaves ss at about half the 5 ps limit.

## Results

Schematic, `signoff sim signoff/sampling_clock.toml loop --corner C`, runs in `/tmp/runs/loop/c_{tt,ss,ff}`. The two-pass figures are those of the clean-clone sign-off run, and a rerun of the two-pass bench on the same cells (`/tmp/runs/loop/old_{tt,ss,ff}`) gave the same figures.

| figure | tt | ss | ff | two-pass bench, tt / ss / ff |
|---|---|---|---|---|
| `lock_phase_ps` | 23.8 | 0.89 | 24.8 | 25.5 / 2.77 / 24.7 |
| `lock_drift_ps` | 1.55 | 2.71 | 0.39 | 1.33 / 1.25 / 0.05 |
| `power_mw` | 14.01 | 12.37 | 15.67 | 14.01 / 12.37 / 15.67 |
| `clk_quad_error_deg` | 0.088 | 0.113 | 0.084 | 0.088 / 0.092 / 0.086 |
| `clk_duty_error_pct` | 0.138 | 0.549 | 0.972 | 0.138 / 0.549 / 0.971 |
| `model_error_pct` | 19.58 | 13.44 | 20.38 | 19.55 / 13.97 / 20.44 |

## Run time

The run simulates 2.57 us against 3.27 us for the two passes together. Both benches were run on this machine, each with its three corners at once, and the ngspice minutes are wall-clock (the one-run bench also prints its ngspice CPU time, which was within 0.03 minutes of it).

| bench | tt | ss | ff |
|---|---|---|---|
| two passes, clean-clone sign-off run | 27.1 | 25.6 | 28.5 |
| two passes, rerun here | 12.8 | 12.1 | 13.4 |
| one run | 10.3 | 9.9 | 10.8 |

The saving is 19 to 20 %, close to the share of simulated time removed. Saving only the recorded nodes did not measurably lower the time per simulated ns. The two-pass bench took 2.1 times as long in the sign-off run as here, so the one-run bench can be expected to take about 22, 21 and 23 minutes there, which is still above 20 minutes a corner. Attempts so far:

- Start of 225 ns: 9.4 to 9.9 minutes, but no model comparison (see above).
- Start of 300 ns: 10.0 to 11.1 minutes, `model_error_pct` 20.12 % at tt and 20.93 % at ff.
- `.options bypass=1` with the 360 ns start (`/tmp/runs/loop/d_*`): 6.9 to 7.6 minutes, but `lock_phase_ps` rose to 165 ps at ss and 142 ps at ff, tt failed the drift test at 5.4 ps, and `model_error_pct` reached 438 % at ss. Device bypass is not usable on this loop.

A 2.1 us lock window would save another 4 % and leave ss at -3.4 ps against the 5 ps drift limit. The run length is set by how fast the loop settles from a 1 ns step, so a larger cut needs a faster-settling loop or a cheaper time step.
