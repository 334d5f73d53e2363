# Pump bench: the free run balanced away from the tied one

The pump bench finds the `fb` offset at which the pump's net charge a cycle matches what the VCO draws, by two Newton steps on the charge that the ties on `vctrl` and C1 take up (`pump-balanced-run.md`). It then releases the ties and refuses the run if `vctrl` drifts 10 uV a cycle or more in the judged windows. With the ties' capacitors no longer left on the filter (`pump-tie-capacitor.md`), the runs at ref delays of 1.0868 and 1.1736 ns at tt and 1.2604 ns at ss were still refused.

## Cause

In those runs `vctrl` and C1 drifted together once `vctrl` had settled against C1, so the free run was truly out of balance, by about 0.4 to 0.8 fC a cycle. The tied readings before it had come back within 0.14 fC. We have not separated the cause. While tied, `vctrl` carries less of its 45 MHz ripple (the tie is about 300 ohm there), so the pump and the VCO see another waveform than in the free run, and the difference depends on the tank phase at the pulse.

`python3 -m sampling_clock.pump --corner C --ref-delay D`, schematic, with the ties' capacitors removed and the two tied steps only:

| corner | ref delay | `vctrl_drift_uv_per_cycle` | `c1_drift_uv_per_cycle` | result |
|---|---|---|---|---|
| tt | 1.0000 ns | -4.28 | -1.15 | -83.6 dBc |
| tt | 1.0868 ns | -21.3 | -11.9 | refused |
| tt | 1.1736 ns | -20.7 | -6.72 | refused |
| tt | 1.2604 ns | +7.06 | +6.89 | -81.7 dBc |
| ss | 1.2604 ns | -19.4 | -5.52 | refused |

## Fix

A third step is taken in the free run. After the ties have faded (262 to 282 ns), the run reads the mean of C1 over reference cycles 14 and 15, each over 32 tank periods, turns the change into charge with 64 pF (C1 and about 3 pF on `vctrl`), and moves `fb` by the same Newton rule. An error in the 64 pF only scales the step. The judged windows now start at the first reference edge after 510 ns, four `R C2` time constants after that move, instead of 300 ns.

We also tried tying the top of C1 alone, so that `vctrl` would keep its ripple during the search. The moves of `fb` then settled through the filter's own pole, the second step overshot, and at tt and 1.0868 ns `vctrl` drifted -92 uV a cycle. That variant was dropped.

`tests/test_spur.py` runs the search in ngspice on a behavioural pump whose load grows by 0.5 uA when the ties are gone, and checks that the free step finds that charge within 5 % and moves `fb` to the new balance.

## Tank phases

The same command with the bench as it is now, schematic with the ILFD from its schematic:

| corner | ref delay | free step | `vctrl_drift_uv_per_cycle` | `c1_drift_uv_per_cycle` | `ripple_uv` | `spur_dbc` |
|---|---|---|---|---|---|---|
| tt | 1.0000 ns | -0.05 fC | -0.64 | -0.80 | 78.4 | -83.5 dBc |
| tt | 1.0868 ns | -0.68 fC | +0.47 | +0.17 | 114.9 | -80.1 dBc |
| tt | 1.1736 ns | -0.33 fC | -0.57 | -0.87 | 106.2 | -80.9 dBc |
| tt | 1.2604 ns | +0.44 fC | -2.28 | -2.38 | 36.6 | -90.1 dBc |
| ss | 1.0868 ns | +0.22 fC | -2.07 | +0.37 | 137.1 | -77.7 dBc |
| ss | 1.2604 ns | -0.23 fC | +2.17 | -2.36 | 81.8 | -82.1 dBc |

Every phase now balances. On the ILFD's schematic the spur moves by about 10 dB with the tank phase. The sign-off simulates the ILFD from its extraction, so the four phases were run again at tt in that form, from the header and netlist that `signoff sim` wrote for the pump bench at tt (the bench's `run` given that header and netlist and each ref delay, schematic, the ILFD extracted):

| ref delay | free step | `vctrl_drift_uv_per_cycle` | `c1_drift_uv_per_cycle` | `ripple_uv` | `spur_dbc` |
|---|---|---|---|---|---|
| 1.0000 ns | +0.27 fC | +19.5 | +1.82 | 331.6 | -70.14 dBc |
| 1.0868 ns | +0.32 fC | -2.08 | -7.06 | 271.4 | -71.88 dBc |
| 1.1736 ns | -0.36 fC | -46.0 | -2.62 | 287.6 | -70.55 dBc |
| 1.2604 ns | +0.29 fC | -10.3 | -0.61 | 295.6 | -70.33 dBc |

With the extracted ILFD the four phases lie within 1.8 dB, and 1.0 ns is the worst. The bench judges every corner there. The 1.0868 ns row is the sign-off run below. The spread on the schematic is larger than the pulse's shape explains by hand, and we have not traced it.

## Balance judged on C1

With the ties' capacitors gone, nothing smooths `vctrl` any more, and in the sign-off form (extracted ILFD) its mean over one reference cycle moved by up to 90 uV from cycle to cycle at ff, while C1 moved by less than 4 uV a cycle. The reference period of the ripple run jumps by 7 to 14 ps every few cycles, because the `adc_bridge` on the tank adds up to a time step of delay, so the pulses land a little off from cycle to cycle. The filter's resistor lets `vctrl` follow each pulse's charge while C1 averages it. The first ff run at 1.0868 ns (below) read a `vctrl` drift of +16.3 uV a cycle between its two 3-cycle windows against 0.09 uV a cycle on C1, and was refused. The final runs at 1.0 ns read +19.5 and +24.5 uV a cycle on `vctrl` at tt and ss, against +1.8 and -1.2 on C1.

The net charge a cycle is what C1 integrates, so the bench now judges the balance on the drift of C1, with the same 10 uV a cycle (about 0.64 fC a cycle), and prints the drift of `vctrl` beside it. In steady state an imbalance moves both nodes alike, so the test is as strict as before on imbalance. A slope left on `vctrl` alone would reach the spur through the harmonic's bin, by about a third of the slope a cycle for these windows (5 uV for the 16.3 uV above, against a ripple of 250 uV or more), which is under 0.2 dB, and the 2 dB settle test between the windows still applies.

## Sign-off form and cost

`signoff sim signoff/sampling_clock.toml pump --corner tt,ss,ff -j 2` (schematic, the ILFD from its extraction), the bench as it is now at 1.0 ns, and the same bench at 1.0868 ns before the phase was moved (tt and ss from one such run, ff from a second run once the balance was judged on C1):

| figure | tt | ss | ff | tt, 1.0868 ns | ss, 1.0868 ns | ff, 1.0868 ns |
|---|---|---|---|---|---|---|
| `spur_dbc` | -70.14 dBc | -70.37 dBc | -70.22 dBc | -71.88 dBc | -69.96 dBc | -71.68 dBc |
| `ripple_uv` | 331.6 | 344.9 | 291.4 | 271.4 | 361.4 | 271.9 |
| `static_offset_ps` | 35.1 | 35.7 | 38.8 | 39.6 | 19.5 | 22.0 |
| `search_2_charge_fc` (free step) | +0.27 | +0.13 | -0.85 | +0.32 | +0.38 | +0.51 |
| `vctrl_drift_uv_per_cycle` | +19.5 | +24.5 | +1.10 | -2.08 | +0.99 | +16.3 |
| `c1_drift_uv_per_cycle` | +1.82 | -1.23 | +4.96 | -7.06 | +1.24 | -0.09 |
| `kvco_mhz_per_v` | 84.5 | 79.1 | 86.2 | 84.5 | 79.2 | 86.2 |
| CPU minutes | 5.46 | 4.91 | 4.49 | 5.12 | 5.60 | 5.74 |

The extracted ILFD raises the ripple about 2.5 times over the schematic runs above. The three corners lie within 0.3 dB, the highest -70.1 dBc at tt, 30 dB inside the specification's -40 dBc.

The bench before this change took 4.85 CPU-minutes at tt in the same form (607d40e's `pump.py`, `signoff sim ... pump --corner tt`, run beside an ff run) and read -85.36 dBc. The ripple run now simulates 672 ns instead of 462 ns, 45 % more, and it is about two thirds of the bench, so the bench costs about 30 % more. On the 3.7 CPU-minutes a corner of the last clean-clone run that is about 1.1 CPU-minutes a corner, 3.3 for the three. The CPU time of every run here moved with the load that other runs put on the machine.
