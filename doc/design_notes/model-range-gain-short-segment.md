# model: a 1 mV segment of the tuning curve sets the judged bandwidth and margin

At ss, 1.71 V, 85 C with low resistors and capacitors the model bench's figures miss two rows: `bandwidth_mhz` 0.654 MHz (1 to 3) and `phase_margin_deg` 46.66 degrees (at least 50). At the band's own lock point the same fit gives 1.388 MHz and 53.73 degrees. Model, fitted to schematic block runs with the extracted ILFD (`build/crossings/ss_rc_low/model`, run of `make crossings`).

## Cause

`range_gains` takes the slope of every segment of the lock band's tuning curve that touches the lock range. The fit builds that curve from the sweep levels, the lock point and the 20 mV step above it, and the range readings of the lock run. At this crossing one range reading fell at 0.781 V, 1 mV above the lock point at 0.780 V. The two readings come from different parts of the run (the settled lock point, and a 30 ns slot with its lag taken out), and a few tens of kHz between them, well inside their own accuracy, give the 1 mV segment a slope of 28.9 MHz/V. The segments around it read 64.7 to 80.0 MHz/V, and the step at the lock point 72.3 MHz/V.

| segment, V | gain, MHz/V | bandwidth, MHz | margin, deg |
|---|---|---|---|
| 0.636 to 0.780 | 64.7 | 1.260 | 53.67 |
| 0.780 to 0.781 | 28.9 | 0.654 | 46.66 |
| 0.781 to 0.800 | 73.1 | 1.402 | 53.72 |
| 0.800 to 0.925 | 76.7 | 1.462 | 53.64 |
| 0.925 to 1.070 | 80.0 | 1.517 | 53.53 |
| step at the lock point | 72.3 | 1.388 | 53.73 |

The same happens at the ff sign-off corner, where a 2 mV segment (0.863 to 0.865 V) reads 56.1 MHz/V against 77 to 88 MHz/V either side. That segment sets the bandwidth of 1.084 MHz there, which the README gives as the ff figure of the `bandwidth` row (the model's fit here reproduces it). At ff and 85 C with low passives a 3 mV segment reads 64.2 MHz/V against 75.6 to 77.3 MHz/V either side.

At ss and -40 C with high passives (the fit with the longer start run, `build/crossings/ss_cold/model_long_start`) a 2 mV segment from 1.017 to 1.019 V falls by 0.6 MHz, so `range_gains` stops with "band 1's tuning curve falls somewhere in its lock range" and that fit has no judged bandwidth, margin or lock time. Its lock point gives 1.742 MHz and 55.35 degrees.

Without the short segments the margin at ss and 85 C with low passives is 53.5 degrees or more over the lock range and the bandwidth 1.26 to 1.52 MHz, both inside their rows, so this is a fault of the measurement and not of the loop.

## Proposed fix

In `range_gains`, merge tuning points closer than the reading's resolution before taking slopes (for example 20 mV, the lock step), or take each gain over at least that span around the point. The judged figures must still come from the worst gain over the lock range. A test with two readings 1 mV apart and 30 kHz off the line must give the line's gain. This is in `sampling_clock/model.py`, so it was not changed here.

## Fix

`range_gains` now takes its slopes from tuning points at least 15 mV apart (`spread_points`, `GAIN_SPAN_V`): a reading closer than that to the last kept point is dropped, and the last point of the curve replaces a kept point closer than 15 mV to it. The lock step's 20 mV segment still counts. `tests/test_model.py` gives a straight curve with a reading 1 mV on and 30 kHz off the line, in both signs, which must give the line's gain, and a reading 20 mV on that must count.

Judged again from the fitted parameters (model, no new simulation): at ss, 85 C with low passives 1.260 MHz and 53.53 degrees; at ss, -40 C with high passives 1.051 MHz and 55.14 degrees; at the ff sign-off corner of the clean-clone run of eabfa78 1.168 MHz and 54.73 degrees, against 1.084 MHz and 54.19 degrees before. The tt and ss sign-off figures do not move (1.212 MHz and 55.75 degrees, 1.161 MHz and 58.76 degrees).
