# Loop: static offset at ss traced to the fb edge

The transistor loop at ss settled with `fb` 48.6 ps ahead of `ref` and `vctrl` near 1.16 V, 1.4 ps inside the 50 ps lock limit, while tt and ff read -5.8 and -11.1 ps (loop bench, schematic, before the changes below). At the end of the ss run the phase still moved by about -0.1 ps a cycle. We took the offset apart with short runs of the PFD, pump and filter on transistors, with `vctrl` held by a source.

## What it is not

With clean 100 ps edges on `ref` (1.71 V) and `fb` (1.5 V) and `vctrl` at the ss lock point, the PFD and pump alone balance with `fb` 2.8 ps late (pump bench transfer runs, ss). UP/DN mismatch, charge sharing on the switch nodes and the 500 ps reset overlap together leave only 1.3 fC a cycle, so none of them is the cause.

## What it is

- The VCO draws a DC current from `vctrl`: 0.30 uA at ss and 0.46 uA at tt (pump bench, VCO run at the lock band). The pump must replace it, which moves the balance 14.5 ps later at ss.
- The `fb` edge from the divider is slow. In the ss loop it rises from 0.2 to 1.2 V in 170 ps and peaks at 1.53 V, against 76 ps from 0.2 to 1.5 V for `ref`. The loop reads `fb` at half of `vddc` and `ref` at half of VDD.
- The PFD's `fb` input inverter was the same 2/4 um inverter as on `ref`, so it tripped well above the middle of the 1.5 V swing and read the slow edge late.

We replayed the loop's own last `fb` edge (from the ss loop record) into the PFD, pump and filter, with `vctrl` held at 1.161 V and the VCO's current taken off the charge. The balance point was `fb` 25.8 ps ahead of `ref`, which accounts for half of the loop's figure. The rest was not traced. The replay lacks the ripple on `vctrl` and the divider's loading, and the loop had not quite stopped moving.

## Fix

The `fb` input inverter is now 4/2 um (NMOS/PMOS), so it trips near the middle of the `fb` swing. The replay at ss then balances with `fb` 6.7 ps late, a move of 32.5 ps. The same replay at tt, with the tt loop's `fb` edge and `vctrl` at 0.872 V, balances with `fb` 27.7 ps late.

| run | corner | balance, fb after ref |
|---|---|---|
| clean edges, PFD and pump alone | ss | +2.8 ps |
| clean edges, VCO current included | ss | +17.3 ps |
| loop's `fb` edge, old input inverter | ss | -25.8 ps |
| loop's `fb` edge, 4/2 input inverter | ss | +6.7 ps |
| loop's `fb` edge, 4/2 input inverter | tt | +27.7 ps |
