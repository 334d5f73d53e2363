# bias: the offsets over-track the native slices

The offset followers were sized so that `vvar1..3` move with |Vtp|, which suited the pfet slices. The native nfet slices (`vco-depletion-slices.md`) have a threshold that falls more slowly with temperature, so the knees now drift downward as the die warms.

## What was seen

Small-signal C-V runs of a 10/0.5 um native slice, with its gate on each offset of the real bias block (AC runs, scratch, schematic):

| corner and temperature | knees on `vctrl`, V | offsets, V |
|---|---|---|
| tt, -40 C | 0.764, 1.030, 1.295 | 0.627, 0.915, 1.205 |
| tt, 27 C | 0.714, 0.969, 1.227 | 0.494, 0.780, 1.067 |
| tt, 85 C | 0.680, 0.927, 1.178 | 0.386, 0.671, 0.959 |
| ss, -40 C, 1.71 V | 0.808, 1.077, 1.341 | |
| ss, 85 C, 1.71 V | 0.717, 0.971, 1.224 | |
| ff, -40 C, 1.89 V | 0.724, 0.982, 1.244 | |
| ff, 85 C, 1.71 V | 0.646, 0.880, 1.127 | |

The offsets fall by about 1.9 mV/K, and the native threshold by about 1.25 mV/K, so the knees fall by about 0.7 mV/K. At the three sign-off corners the process shift cancels the temperature shift and the knees agree within 0.03 V. At the crossings they sit 0.1 V above (ss, -40 C) and below (ff, 85 C).

`benches/blocks/bias.sp` now references the knee to a native device at 0.1 uA per square with its gate at the middle offset. At tt it reads `vt_drift_mv` = 167.7 and `knee_error_mv` = 78.6 from -40 to 85 C (it read 4.0 mV against the old pfet reference).

## Effect

The band search runs at the operating temperature, so the band chosen at calibration lies within about half a band step and one count of the target at the preset, and its lock point was 0.75 to 1.0 V in the vco bench at tt, ss and ff. A loop calibrated cold and held hot will see `vctrl` fall by about 0.1 V from the knees alone. At tt that would take the loop run's final `vctrl` of 0.69 V to about 0.6 V, the bottom of the intended range.

## Status

Not fixed. Bringing the follower tempco to the native threshold's needs either a higher current density in the followers (less gm for the same power, against the 1 kohm source resistance) or a PTAT part in the string current. The cold-to-hot model case in `crossing_runs` will size the remaining drift.
