# vco: the slices were depletion capacitors

The slices were pfet_01v8_hvt devices with source and drain on VSS and the n-well on `vctrl`. No channel can form in that hookup, because the diffusions sit below the well, so each slice was a depletion capacitor and its n-well junction hung on the loop filter. The vco bench read `vctrl_cap_pf` as 2.81, 3.36 and 2.22 pF at tt, ss and ff, and the design review (T2) asked for the inversion-mode slices of the plan.

## Slice device

Every slice is now an inversion-mode nMOS. Source and drain are on `vctrl`, the body is on VSS, and the gate is coupled to the tank through MIM and biased from `vvarK` through 7.9 kohm of res_high_po. The capacitance is high while the gate sits more than a threshold above `vctrl`, and it falls as `vctrl` rises, so the gain keeps its sign.

The device type follows from the knee. We ran small-signal C-V sweeps of 10/0.5 um devices with `vctrl` on source and drain (AC runs, scratch, schematic models):

| device | gate bias | knee on `vctrl` at tt |
|---|---|---|
| nfet_01v8 | 1.2 V | 0.58 V |
| nfet_01v8_lvt | 1.2 V | 0.70 V |
| nfet_03v3_nvt | `vvar1`, `vvar2`, `vvar3` of the bias block | 0.70, 0.97, 1.24 V |

With the 1.8 V devices the body effect holds the threshold near 0.65 V at `vctrl` = 0.9 V, so the upper offsets would have to reach 1.6 to 1.9 V, above what the offset followers can give. The native device has its knee about 0.2 V above its gate bias, so the bias block's offsets (0.49, 0.78 and 1.07 V at tt) place the three knees across the pump's range with no change to `bias`. With the offsets of each corner, the knees at ss (85 C) and ff (-40 C) lie within 0.03 V of those at tt, because the follower's Vgs and the native threshold both fall with temperature.

## Sizes

The thick oxide gives about half the capacitance per area of the 1.8 V devices, and in the tuning runs the large-signal knee appears about 0.2 V above the small-signal one. A first cut of three 240 um slices gave 50 to 67 MHz/V from 0.6 to 1.2 V (band 3 at tt, scratch tuning runs with the real bias and ILFD). A fit over three sizings put the slices at 400, 360 and 160 um (L = 0.5 um, 5 um fingers), which gives 66 to 85 MHz/V between 0.6 and 1.2 V (0.2 V steps) in the band nearest 1.44 GHz at tt, ss and ff. The middle and upper slices keep coupling caps of about 5 times their maximum capacitance. The lowest slice has 1.75 pF, only 2.6 times its maximum, which flattens the gain below 0.8 V.

The bank is unchanged. Cfix went from 30.5 to 30.2 um on a side, which puts 1.44 GHz within 0.15 V of the 0.9 V preset in the band that the search picks at every corner.

## Results (schematic)

| figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 1.2796 | 1.2217 | 1.3411 |
| f_high_ghz | 1.5683 | 1.5092 | 1.6304 |
| overlap_mhz | 28.0 | 22.3 | 34.2 |
| band step at 0.9 V, MHz | 26 to 38 | 27 to 39 | 26 to 37 |
| lock_band | 2 | 1 | 4 |
| lock_vctrl_v | 0.750 | 0.995 | 0.796 |
| kvco_mhz_per_v | 73.8 | 82.9 | 76.1 |
| vctrl_cap_pf | 2.93 | 2.33 | 2.84 |
| offset_pickup_pct | 0.95 | 0.83 | 0.67 |
| pushing_mhz_per_v | -10.5 | -19.1 | -12.7 |
| start_us | 0.228 | 0.223 | 0.232 |

All come from `signoff sim signoff/sampling_clock.toml vco --corner tt|ss|ff` (folders /tmp/runs/vco/v3_tt, v3_ss and v3_ff). Adjacent bands share at least 77 % of a band step (ss, bands 0 and 1).

`benches/blocks/vco_slice.sp` shows the large-signal capacitance of the middle slice, with the real offset, falling at every 0.1 V step from 0.4 to 1.4 V at tt, ss and ff (run from the project root with the corner block edited, about 1.1 CPU minutes a corner):

| corner | C at 0.4 V, fF | C at 0.9 V, fF | C at 1.4 V, fF |
|---|---|---|---|
| tt | 500 | 391 | 229 |
| ss | 496 | 382 | 228 |
| ff | 504 | 406 | 230 |

## Loop

The transistor loop ran with the presets of this table (band 2, 1 and 4 at tt, ss and ff, trim 8) and the pump of the time (`signoff sim signoff/sampling_clock.toml loop --corner tt|ss|ff`, folders /tmp/runs/vco/loop_tt, loop_ss and loop_ff, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| lock_phase_ps | 3.89 | 35.63 | 6.92 |
| lock_drift_ps | 0.87 | 0.36 | 0.03 |
| vctrl_final_v | 0.689 | 0.983 | 0.795 |
| ngspice_minutes | 27.5 | 26.7 | 30.1 |

## What it costs

The channel charge of an inversion slice flows through `vctrl`, so the varactor still loads the filter with 2.3 to 2.9 pF (`lpf-shunt-capacitor.md`). Pushing at ss grew from -13.3 to -19.1 MHz/V, because the lock point there sits where the large-signal capacitance depends most on the swing.
