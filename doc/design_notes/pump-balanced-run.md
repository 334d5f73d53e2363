# Pump bench: the spur came from a run out of balance

The pump bench reads the reference spur from the 45 MHz ripple on `vctrl` with the PFD, pump, filter, VCO and ILFD on transistors and `ref` and `fb` divided from the tank. In lock the loop holds `vctrl` still, so the pump's net charge a cycle equals whatever the VCO draws, and the spur comes from the shape of the pulses alone.

## What was seen

At ss and ff the bench's `vctrl` ramped 235 and 640 uV a cycle, with `fb` 78 and 75 ps behind `ref`, while the transistor loop holds 0.9 and 24.8 ps. The ramp was taken out with a straight line before the harmonic was read. The static offset was set open loop from the transfer runs and from a current into the VCO that the held tuning run read 20 to 45 ns after each `vctrl` step, before the varactor gate networks (17 to 25 ns) had settled. The VCO gain came from the same unsettled steps, with `vctrl` on a source. The tank phase at the pump pulse was a per-corner constant, the worst of four phases found in separate runs.

## Cause

We reran the tt ripple deck with more nodes saved (scratch copies of the bench's deck, schematic).

- The current that the held run read into the VCO is mostly the start of the VCO and not a load. When the tank starts, the varactors push about 55 fC onto `vctrl` in the first cycle, and the push falls by about half each cycle. With `vctrl` tied it was still 0.6 fC a cycle after 7 cycles (163 ns).
- With `vctrl` free on the filter, the push leaves `vctrl` 20 mV above the top of C1, and the difference decays with the filter's own pole (`R` against about 4.7 pF on `vctrl`, some 45 ns). At tt the old bench read +62 uV a cycle in its windows, while the same run carried on to 24 cycles settled at +222 uV a cycle on C1.
- A move of `fb` from 48.9 to 68.9 ps in that run raised the drift of C1 from 222 to 415 uV a cycle, 9.7 uV a cycle for each ps, which is about 52 pF on `vctrl` for the pump's 500 uA. The old offset was therefore 23 ps from balance at that phase.
- The net charge that the pump or the VCO moves in a cycle cannot be read from their own currents. The tank's ripple current through the varactors is about 2 mA by hand, a thousand times the net, and two integrations of the same record over 32 tank periods (ngspice's `meas` and the bench's own) differed by 1.3 fC.

## Fix

Only the bench changed.

- The ripple run ties `vctrl` and the top of C1 to the lock point while the VCO starts. Each tie is 200 ohm into 20 pF to ground, then a conductance of 5 mS, and its current is read behind the RC, where the tank's ripple is gone.
- With the ties on, the run stops after reference cycles 5 and 6 and again after cycles 9 and 10. Each time it reads the charge the ties took up a cycle over exactly 64 tank periods, and moves the `fb` delay (`altermod` on the XSPICE buffer) by one Newton step on the transfer runs' slope. The search starts from the transfer runs' zero with no VCO current. Each move comes a quarter of a cycle after the reference edge, clear of every clock edge. The bench checks each move against `spur.next_offset` and the time of each move against the edges, and it fails on any reading that did not come back.
- The ties fade out from 262 to 282 ns. The spur and the drift are read over two windows of three reference cycles from the first reference edge after 300 ns, which is 12 time constants of the gate networks after the start. The bench fails if `vctrl` moves 10 uV a cycle or more from one window to the next. No ramp is taken out.
- The VCO gain is the slope between the balanced run's windows and a second VCO 40 mV lower, with `vctrl` on an idle pump and the filter. The second VCO is tied until 180 ns and free from 200 ns, and it is read in two windows of 32 tank periods from 205 ns. The slope through the first windows must agree with the slope through the second within 1 %. Read from 135 ns, the ss gain still moved 1.83 % from one window to the next.
- One `ref` delay (1.0 ns after the bridge and the counter) serves every corner, and `TANK_DELAY` is gone.

The held tuning run now gives only the lock point, with shorter levels (80 ns, then 35 ns each). The second VCO finds the loaded lock point 0.2 to 14 mV above it, and the bench prints it (`loaded_lock_vctrl_v`) but stays at the held point.

## Results

`signoff sim signoff/sampling_clock.toml pump --corner C` on this branch, schematic. The tt column before the change is the same command on the previous bench.

| figure | tt before | tt | ss | ff |
|---|---|---|---|---|
| `spur_dbc` | -59.7 dBc | -93.8 dBc | -88.2 dBc | -92.3 dBc |
| `ripple_uv` | 1176 | 24.1 | 40.4 | 27.0 |
| `vctrl_drift_uv_per_cycle` | +61.8 | +0.25 | -3.95 | -0.13 |
| `c1_drift_uv_per_cycle` | | +0.08 | +0.15 | -0.13 |
| `transfer_offset_ps` | | 37.2 | 29.3 | 28.0 |
| `static_offset_ps` | 48.9 | 36.8 | 41.2 | 35.4 |
| `kvco_mhz_per_v` | 73.8, held | 76.0 | 85.8 | 80.6 |
| `kvco_settle_pct` | | 0.02 | 0.25 | -0.04 |
| `lock_vctrl_v` (held) | 0.711 | 0.709 | 0.976 | 0.752 |
| `loaded_lock_vctrl_v` | | 0.723 | 0.976 | 0.759 |

The static offsets differ from the loop's (23.8, 0.9 and 24.8 ps) because this bench drives the PFD with clean 100 ps edges, while the loop's `fb` comes slowly from the divider (`pump-static-offset.md`). In balance the spur comes from the shape of the pump pulses, and it lies 48 dB or more below the specification's -40 dBc at every corner. The VCO gain here is the settled gain, and at 45 MHz the varactor gate networks leave the VCO less gain than that, so the spur errs high.

## Attempts at the balance

Each row is `signoff sim signoff/sampling_clock.toml pump --corner tt` on an earlier state of this change, schematic, with the drift of the judged windows.

| search | vctrl drift | C1 drift |
|---|---|---|
| pump current at cycles 2 and 4, current into both ties (1 kohm, no RC) at cycle 9, ties gone at 260 ns | -26.1 uV | -11.5 uV |
| pump current at cycles 2 and 4, then pump less VCO current over cycles 7 and 8 with the ties gone at 110 ns | +54.6 uV | +39.9 uV |
| one move from the drift of C1 over cycles 10 to 13, on the small-signal capacitance on `vctrl` (48.4 pF), ties gone at 170 ns | -10.8 uV | -4.4 uV |
| ties behind an RC, two moves on their charge at cycles 5 and 9, ties gone at 282 ns (the bench as it is) | +0.25 uV | +0.08 uV |

The first two failed on the current integrals above. The third read the drift while the VCO was still settling, and a move of `fb` in the free run takes about 7 cycles to leave `vctrl`.

## Tank phase

The phase at which the pump pulse meets the tank is set in the loop by the ILFD and the divider, which this bench does not contain. We ran the bench at tt with the `ref` delay moved by a quarter and a half of the tank's second harmonic (`python3 -m sampling_clock.pump --corner tt --ref-delay D`, schematic).

| ref delay | `spur_dbc` | vctrl drift | C1 drift | `static_offset_ps` |
|---|---|---|---|---|
| 1.0000 ns | -93.8 dBc | +0.25 uV | +0.08 uV | 36.8 |
| 1.1736 ns | -91.4 dBc | +2.52 uV | +0.51 uV | 44.8 |
| 1.2604 ns | refused | +16.9 uV | +3.39 uV | 32.3 |

The same move by half a period at ss and ff (same command with `--corner ss` and `--corner ff`, and the 1.0000 ns rows from the results above):

| corner | ref delay | `spur_dbc` | vctrl drift | C1 drift | `static_offset_ps` |
|---|---|---|---|---|---|
| ss | 1.0000 ns | -88.2 dBc | -3.95 uV | +0.15 uV | 41.2 |
| ss | 1.2604 ns | refused | -51.5 uV | -7.80 uV | 36.2 |
| ff | 1.0000 ns | -92.3 dBc | -0.13 uV | -0.13 uV | 35.4 |
| ff | 1.2604 ns | -92.5 dBc | -7.77 uV | -1.94 uV | 30.0 |

At tt the two phases that balanced differ by 2.4 dB, against 8.0 dB between the same two phases in the old bench (`pump-spur-settling.md`), and at ff the two differ by 0.2 dB. At 1.2604 ns at tt the ties took up -3.9 fC a cycle before the last move and 0.14 fC after it, yet the free run then drifted, so the tied and the free VCO do not draw the same charge there, by about 0.5 fC a cycle. At ss the same phase left the run 51.5 uV a cycle out of balance. We have not traced this. The bench therefore does not show that the spur is free of the tank phase, and it does not search the phase. A change that moves the phase can make it refuse the run, but it cannot make it pass unbalanced. The phase at 1.0868 ns was not run, and 1.1736 ns was run at tt only.

## Cost

The new and old benches were run side by side at tt on the same loaded machine (`python3 -m sampling_clock.pump` from a copy of the previous commit, and `signoff sim` on this branch).

| run | old bench | new bench |
|---|---|---|
| held tuning | 64.1 s | 45.0 s |
| transfer | 40.7 s | 39.2 s |
| ripple | 226.4 s | 297.6 s |
| second VCO | | 82.4 s |
| total | 5.52 CPU-min | 7.74 CPU-min |

The new bench costs 1.40 times the old one. In the same session it took 6.71 and 7.36 CPU-minutes at ss and ff. CPU time on this machine grows with its load, and the old bench took 3.94 CPU-minutes at tt when the machine was quieter.

The bench has since changed: its ties fade whole and the free run gets a third balance step, judged on the drift of C1 (`pump-tie-capacitor.md`, `pump-free-balance.md`). The figures above are those of the bench described here.
