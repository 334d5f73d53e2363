# Pump bench: the ties' capacitors stayed on the filter

The pump bench ties `vctrl` and the top of C1 to the lock point while the VCO starts and the balance search runs (`pump-balanced-run.md`). Each tie was a 200 ohm resistor into 20 pF to ground, behind which a conductance of 5 mS faded out before the judged windows. Only the conductance faded. The resistor and the 20 pF stayed, so every judged window had 20 pF behind 200 ohm on `vctrl` and another 20 pF on C1.

At 45 MHz that branch is about 270 ohm against the filter's 1.17 kohm, so it took most of the ripple. It also slowed `vctrl` against C1 to a time constant of about 7.5 kohm times 25 pF, some 190 ns, which is why the free run still drifted in the judged windows and the bench refused its balance at some tank phases.

## Fix

The series resistor is now a B source whose conductance fades with the tie's own, so nothing of the tie is left on either node after 282 ns. `tests/test_spur.py` checks that each tie's resistor fades over the same span as its conductance and that no fixed element joins the node to the tie's capacitor.

## Effect

`python3 -m sampling_clock.pump --corner tt` (ref delay 1.0 ns, schematic, with the ILFD from its schematic as the stand-alone run takes it), the bench before the change and with this fix alone:

| figure | before | after |
|---|---|---|
| `ripple_uv` | 15.3 | 76.5 |
| `spur_dbc` | -97.5 dBc | -83.6 dBc |
| `vctrl_drift_uv_per_cycle` | -1.92 | -4.28 |
| `c1_drift_uv_per_cycle` | -0.47 | -1.15 |
| `static_offset_ps` | 42.4 | 42.4 |

The bench had read the spur about 14 dB low. With the fix alone the bench still refused its balance at two of the four tank phases at tt, and at 1.2604 ns at ss, which `pump-free-balance.md` takes up.
