# cp: the dummy node followed vctrl only while DN was on alone

While UP is on alone, the UP current goes to `vctrl` and DN keeps pulling 500 uA out of `dummy`. The switched sink (`cp-dummy-sink.md`) covers only the opposite case, so `dummy` was held by `XMP_a1_out` alone and fell by about 50 mV/ns. benches/blocks/cp.sp at tt read `dummy` 255 mV below `vctrl` at the end of a 5 ns UP-only pulse. `dn_src` follows `dummy`, so the next DN pulse takes about 70 fC more from `vctrl` (by hand). This happens in every cycle with a phase error and through all of acquisition.

## Fix

A switched source on `dummy` is the mirror image of the sink. It is on while UP is on and DN is off, and it carries the DN current that `dummy` would otherwise lose.

- `MP_ps_source` (260/1, lvt) is biased from its own leg, `MN_ps_leg` (17/2 off `bias_n`, 21 uA) into the diode `MP_ps_diode` (8.5/1), with 7.2 pF from `ps_bias` to VDD. It shares no bias node with the pump, so its gate charge kicks only `ps_bias`.
- L = 1 keeps the source within -9 % from 0.4 to 1.4 V, against -4 % for DN. At L = 0.5 it fell by 25 %.
- `MP_ps_switch` (60/0.15) switches its source. It drops about 30 mV at 500 uA.
- A NAND3 of `up`, `dnb` and `loop_en` drives the switch gate directly, so the source turns on one gate after the PFD outputs, as the pump switches do. The `up` input is 12/20 and the others 4/6 (see the switching charge below).

To keep the pump's supply current, the sink leg was halved to 25 uA (`MP_pp_leg` 100/2, `MN_pp_diode` 5/0.5) and the sink trimmed to 135/0.5. Its NAND3 grew from 4/6 to 8/16 (see below).

## Switching charge

The new NAND3 loads `up` and `dnb`. In cp.sp the four PFD inputs come through 200 ohm, and 15 fF on `dnb` alone moved the net charge of a 200 ps overlap at ff from -8.6 to -11.0 fC, because `dn_on` (the DN switch to `vctrl`) follows `dnb`. A load on `up` works the other way. The wider `up` input and the larger sink NAND3 bring the overlap charge to the figures in the table. It is smaller than before at tt and ss, and 0.37 fC (4 %) larger at ff.

With the PFD driving the pump the balance is different. In the transfer run of the pump bench at tt (`vctrl` held at 0.711 V), the first overlap after `loop_en` carried -18.6 fC before and -22.5 fC after, and the bench's static offset read 55.3 ps (48.9 ps in `pump-spur-settling.md`). The same run gave -18.5 fC with the sink NAND3 back at 4/6 and the `up` input at 16/28. Those sizes have not been through the corner runs and the loop, so the schematic keeps the ones in the table.

The buffer's offset (`dummy` 5 mV above `vctrl`) also sets part of this charge, about 0.36 fC per mV, because `up_src` and `dn_src` sit at `dummy` between pulses. Trimming it away cost 1.8 fC at tt, so the offset stays.

## Results

benches/blocks/cp.sp, schematic. The dummy error is the largest distance of `dummy` from `vctrl` from 1 ns before each 5 ns single-sided pulse to 20 ns after it, over `vctrl` held at 0.4 to 1.4 V. Currents are read at 1.0 V, mismatch over 0.4 to 1.4 V, and power and overlap charge with 200 ps overlaps every 22.2 ns at 0.9 V.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| dummy error, UP-only pulse, mV | 254.9 | 22.4 | 242.6 | 25.9 | 255.7 | 27.5 |
| dummy error, DN-only pulse, mV | 23.8 | 25.1 | 27.2 | 22.5 | 31.8 | 34.6 |
| UP / DN current, uA | 502.1 / 505.4 | 502.7 / 505.4 | 499.3 / 503.1 | 500.1 / 502.9 | 503.8 / 507.5 | 504.3 / 507.2 |
| UP/DN mismatch, % | 0.68 | 0.54 | 0.87 | 0.56 | 0.75 | 0.60 |
| supply power, mW | 1.408 | 1.406 | 1.332 | 1.330 | 1.482 | 1.480 |
| overlap charge, fC | -7.70 | -6.57 | -3.03 | +0.17 | -8.60 | -8.97 |

The mismatch fell because `dummy` now stays near `vctrl` through the pulses in which the currents are read.

## Loop and pump benches

`signoff sim signoff/sampling_clock.toml loop --corner tt` and `... pump --corner tt`, schematic, with the pump above. The earlier figures are from the clean-clone sign-off run in the README.

| figure | before | after |
|---|---|---|
| `lock_phase_ps` | 23.8 | 27.34 |
| `model_error_pct` | 5.9 | 5.86 |
| `power_mw` | 14.01 | 14.02 |
| `spur_dbc` | -59.7 | -59.92 |

The lock phase grew with the larger overlap charge under the PFD. The loop run took 42.8 ngspice CPU-minutes on a heavily shared machine, so its cost is not compared.

## What remains

The 20 mV target is still missed. The waveforms of the first attempt at tt show the same four parts in both directions:

- the buffer's offset, 5 mV;
- a step at turn-on, -13 mV for the source and +8 mV for the sink, while the switched node recharges and the gate charge kicks the bias node (17 mV on `ps_bias`, 12 mV on `pp_bias`);
- a tail after turn-off, since the source and sink keep draining their own switched node into `dummy` (up to +30 and -13 mV within 2 ns of the end of a pulse);
- the slope over `vctrl`, because neither copy sees the headroom that bends UP and DN at 1.4 V.

The worst points are at 1.4 V, where the source is weak and the sink strong, and at 0.4 V, where the source's tail peaks. A wider source or a narrower sink trades one end for the other.

## Attempts

All at tt in scratch copies of cp.sp with `vctrl` at 0.4, 1.0 and 1.4 V, then the final design at every corner. Every row except the last was run without `ngbehavior=hsa`. With it, the baseline DN-only figure moved from 23.3 to 23.8 mV at tt and from 37.7 to 31.8 mV at ff.

| change | UP-only | DN-only | overlap charge | what went wrong |
|---|---|---|---|---|
| source 260/1 on its own 25 uA leg, sink leg halved, NAND3 6/12 | 23.7 mV | 30.6 mV | -8.9 fC | the sink became too strong at 1.4 V, and the NAND3 load added 1.2 fC |
| buffer offset trimmed (`MN_a1_mo` 8 to 7.6 um), source 270, sink 130 | 24.8 mV | 23.6 mV | -10.7 fC | the overlap charge follows the offset |
| NMOS cascode on the sink, gate on `pp_bias` (lvt) or `vpreset` | | 37 to 82 mV | | the cascode starved the sink and its turn-on step grew to 18 to 20 mV |
| always-on 0.42/8 keepers on `ps_src` and `pp_src` | 24.2 mV | 41.2 mV | | the PMOS keeper was too weak to limit the kick, and the NMOS one made the sink stronger |
| doubled decoupling on both bias nodes | 33.5 mV | 45.4 mV | | the kick halved, but it had been cancelling part of the static surplus |
| NAND2 of `up` and `dn_off` instead of the NAND3 | | | -5.2 fC (ff -8.3) | `dn_off` lags `dn` by a gate, so the source glitched on at every overlap and the pump drew 4 uW more |
| final: `up` input 12/20, sink NAND3 8/16, source leg 21 uA | 22.4 mV | 25.1 mV | -6.57 fC | see the table above |
