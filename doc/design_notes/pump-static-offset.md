# Loop: static offset at ss traced to the fb edge

The transistor loop at ss settled with `fb` 48.6 ps ahead of `ref` and `vctrl` near 1.16 V, 1.4 ps inside the 50 ps lock limit, while tt and ff read -5.8 and -11.1 ps (loop bench, schematic, before the changes below). At the end of the ss run the phase still moved by about -0.1 ps a cycle. We took the offset apart with short runs of the PFD, pump and filter on transistors, with `vctrl` held by a source.

## What it is not

With clean 100 ps edges on `ref` (1.71 V) and `fb` (1.5 V) and `vctrl` at the ss lock point, the PFD and pump alone balance with `fb` 2.8 ps late (pump bench transfer runs, ss). UP/DN mismatch, charge sharing on the switch nodes and the 500 ps reset overlap together leave only 1.3 fC a cycle, so none of them is the cause.

## What it is

- Current flows from `vctrl` into the VCO at the end of every level of the pump bench's VCO run: 0.30 uA at ss in the run used here, which moves the balance 14.5 ps later. We have not separated a DC load from the varactor bias still settling, and the figure changes with the run's timing (0.23 to 0.30 uA at ss, 0.32 to 0.46 uA at tt, 0.94 uA at ff).
- The `fb` edge from the divider is slow. In the ss loop it rises from 0.2 to 1.2 V in 170 ps and peaks at 1.53 V, against 76 ps from 0.2 to 1.5 V for `ref`. The loop reads `fb` at half of `vddc` and `ref` at half of VDD.
- The PFD's `fb` input inverter was the same 2/4 um inverter as on `ref`. It trips at 0.83 V at ss (0.85 V at tt, DC sweep of the inverter alone), above the middle of the 1.5 V swing, so it read the slow edge late.

We replayed the loop's own last `fb` edge (from the ss loop record) into the PFD, pump and filter, with `vctrl` held at 1.161 V and the VCO's current taken off the charge. The balance point was `fb` 25.8 ps ahead of `ref`, which accounts for half of the loop's figure. The rest was not traced. The replay lacks the ripple on `vctrl` and the divider's loading, and the loop had not quite stopped moving.

## Fix

The `fb` input inverter is now 4/2 um (NMOS/PMOS) and trips at 0.76 V at tt and ss, near the middle of the `fb` swing. The replay at ss then balances with `fb` 6.7 ps late, a move of 32.5 ps. The same replay at tt, with the tt loop's `fb` edge and `vctrl` at 0.872 V, balances with `fb` 27.7 ps late.

The loop bench at ss with the new PFD and pump (`signoff sim signoff/sampling_clock.toml loop --corner ss`, schematic) now ends with `fb` 22.7 ps ahead of `ref`: `lock_phase_ps` 22.68, `lock_drift_ps` 0.92, `vctrl` 1.175 V, 11.95 mW, 24.9 ngspice minutes. At tt the same bench ends with `fb` 21.0 ps late: `lock_phase_ps` 20.96, `lock_drift_ps` 0.11, `vctrl` 0.824 V, 13.47 mW, 24.5 ngspice minutes. The ff loop was not rerun. From the replays we expect it near +20 ps as well.

| run | corner | balance, fb after ref |
|---|---|---|
| clean edges, PFD and pump alone | ss | +2.8 ps |
| clean edges, VCO current included | ss | +17.3 ps |
| loop's `fb` edge, old input inverter | ss | -25.8 ps |
| loop's `fb` edge, 4/2 input inverter | ss | +6.7 ps |
| loop's `fb` edge, 4/2 input inverter | tt | +27.7 ps |

With its clean 100 ps edges and `vctrl` held at 0.9 V, benches/blocks/pfd.sp at ss now reads an offset of -39.5 ps (-21 ps before), because its `fb` input now trips earlier on the `fb` edge than the `ref` input does on the `ref` edge. Its small-signal gain is 1.01 times the large-signal gain and the transfer stays within 0.61 % of a straight line.
