# bias: varactor offsets stored every move of vctrl

The first transistor loop locked at every corner but ended 60 to 110 ps off after 2 us (`loop-slow-tail.md`), and the vco bench never saw the VCO settle after `vco_en` (`vco-offset-settling.md`). Both came from the varactor offsets. `vvar1..3` were taps of a 5 uA res_high_po string on a PMOS diode, so `vvar3` sat behind about 120 kohm and 0.8 pF of MIM. Every move of `vctrl` couples through the slices onto those nodes and leaks out with a time constant near 1.5 us. The VCO therefore follows a slow pole-zero pair, and the loop tracks that drift with a steady phase error.

## Fix

The string now only sets the levels, and three PMOS source followers drive the offsets.

- Each follower is a pfet_01v8_lvt of 400/0.5 um in 5 um fingers, with its body on its source, fed with 80 uA from the `pg` mirror. At that density it runs in moderate inversion, close to weak, so its gm is about 1.1 to 1.3 mS and its Vgs moves with |Vtp| as the old diode did.
- The diode that lifted the string is gone. The follower's Vgs takes its place, and the bottom resistor grew from 2 to 40 um to keep `vvar1` at 0.49 V at tt.
- Each string tap carries 1.8 pF of MIM, which puts the string's noise below the loop bandwidth. The 0.8 pF on each offset stays.

The three followers add 0.43 mW, so the bias block takes 0.69 mW against the plan's 0.5 mW.

## Results (schematic)

| figure | before | after | run |
|---|---|---|---|
| offset source resistance at 300 kHz, kohm | 24 to 142 | 0.70 to 0.92 | AC run of the bias netlist alone at tt, ss and ff (scratch) |
| offsets at tt, V | 0.489, 0.783, 1.078 | 0.494, 0.780, 1.067 | `benches/blocks/bias.sp` at tt |
| knee tracking error, -40 to 85 C, mV | | 4.0 | `benches/blocks/bias.sp` at tt |
| `start_us` at tt | 1.438 (the run's length) | 0.230 | `signoff sim ... vco --corner tt` |
| `lock_phase_ps` at tt, 2 us after `loop_en` | 106.7 | 8.5 | `signoff sim ... loop --corner tt` |
| loop `ngspice_minutes` at tt, 2 us after `loop_en` | 41.5 | 11.0 | the same loop run |

The phase error is inside 50 ps about 1 us after `loop_en` and under 10 ps at the end of the 2 us window. At ss the
same 2 us run was still moving by 11 ps a window at the end, so the loop bench now runs 3 us after `loop_en` and gives
no lock figure while the mean error moves more than 5 ps from one 10-cycle window to the next (README).

## What moved

With the offsets held, the charge that a `vctrl` step draws through the slices no longer returns through the string, so `vctrl_cap_pf` at tt rose from 1.67 to 2.81 pF. The shunt capacitance on `vctrl` is then about 3.6 pF with the filter's MIM, against the plan's 1.8 pF. A hand estimate from the plan's loop values and 83 MHz/V gives about 49 degrees of margin at tt. The model's `phase_margin` row will judge it, and the fix belongs with the varactor and filter rework.
