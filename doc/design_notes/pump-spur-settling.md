# pump: the spur at tt did not settle within the bench's window

The pump bench reads the reference spur from the ripple on `vctrl` with the PFD, pump, filter, VCO and ILFD on transistors and `fb` held at the pump's static offset. It takes the 45 MHz harmonic over two 4-cycle windows at the end of the ripple run, and it gives a figure only if the two agree within 2 dB.

## What was seen

In the clean-clone sign-off run the bench read -52.4 dBc at ss and -51.2 dBc at ff but gave no figure at tt. There the spur moved 2.23 dB between the last two windows of the 12-cycle ripple run, with `vctrl` drifting 0.23 mV a cycle. A 16-cycle run read 2.53 dB and 0.32 mV a cycle. `signoff sim signoff/sampling_clock.toml pump --corner tt` on this branch, before the changes below, repeated the 2.23 dB exactly (schematic).

## Cause

We reran the tt ripple deck for 17 cycles with more nodes saved (scratch copies of the bench's deck, schematic).

- The clocks and the PFD are steady. The UP and DN widths repeat to 0.1 ps from cycle to cycle, and the pump bias nodes (`icp`, `dn_gate`, `pp_bias`) move by less than 0.1 mV.
- The VCO runs free in this bench. It settled at 1.4392 GHz, 0.6 MHz below 32 times the reference, so the tank's phase at the reference edge slipped by about 6 degrees a reference cycle (from 230 to 169 degrees over the run).
- The pump's charge a cycle depends on that phase. The same run with the tank kicked the other way (half a period later) read the same spurs within 0.4 dB, but with the kick a quarter period later the spur was 5 dB higher (-61 against -66 dBc). So the charge repeats every half tank period, which fits the tank's second harmonic, since both varactor halves put it on `vctrl` in phase.
- The slip made the 45 MHz ripple grow from 565 to 850 uV over the last eight cycles, and a longer run cannot settle it. In lock the tank is tied to the reference and meets every pump pulse at one phase, so the slip belongs to the bench and not to the circuit.
- The start of the VCO also pushes charge onto `vctrl`. It rises 16 mV above the top of C1 in the first cycle while the varactor gate bias settles, and the difference dies away by about 0.65 a cycle. In four runs with the clocks locked to the tank (below) and `fb` 36.8 ps late, the windows ending at the 12th cycle still differed by 3.8 to 29 dB for this reason alone.

## Fix

Only the bench changed, and no schematic was touched.

- The ripple run divides `ref` and `fb` from the tank. A behavioural divide-by-32 (`adc_bridge` on `vco_p - vco_n`, `d_fdiv`, two `d_buffer` delays and two `dac_bridge` outputs) counts rising zero crossings of the tank. The bridge and the counter take 1 ns each, then `ref` follows by a delay set for each corner (below), and `fb` by the same delay plus the static offset. Both still reach the PFD through 200 ohm with 100 ps edges, at 1.8 V and 1.5 V. The divider plays the part of the crystal and the loop's divider, which hold the tank and the reference together in lock.
- The reference period is read from the `ref` edges, checked to be 32 tank periods within 0.2 %, and the harmonic is taken at that frequency. The `adc_bridge` places each edge up to one time step (13.9 ps) late.
- The run is 14 cycles instead of 12, so that the start-up push is small before the first window.
- The static offset is still set open loop, from the transfer runs and the current that the VCO run reads into the VCO. The bench does not trim `fb` from the drift, so the drift that remains shows how far the offset is from balance at the chosen tank phase.
- XSPICE lowers `trtol` to 1 for the whole deck when it holds `A` devices. We kept that. A run with `set xtrtol=7` read the tt spur 1.7 dB higher (-70.3 against -72.0 dBc, at an earlier tank phase).
- The transfer runs now raise `loop_en` at 0.6 ns and integrate from 2.5 to 12.5 ns, which holds every pulse from -2 to +2 ns, instead of over a whole period from 4 ns. This halves their time. At tt the charges moved by 1 fC at +-2 ns and by 0.15 fC at zero, and the static offset by 0.3 ps.

## Tank phase

In the loop the phase at which the pump pulse meets the tank is set by the delay of the ILFD and the divider, which this bench does not contain, so the bench takes the worst of four phases at each corner. The table gives the ripple run at the bench's own static offset for four `ref` delays (after the 2 ns of the bridge and the counter) a quarter of the second harmonic apart (schematic). The tt column comes from 16-cycle runs and the others from 14-cycle runs, with `sampling_clock.pump.ripple` called directly, except the ss and ff figures at 1.2604 ns, which are from `signoff sim`.

| ref delay | tt | ss | ff |
|---|---|---|---|
| 1.0000 ns | -63.4 dBc | -52.5 dBc | -51.4 dBc |
| 1.0868 ns | -65.0 dBc | -50.6 dBc | -50.6 dBc |
| 1.1736 ns | -71.4 dBc | -51.7 dBc | -50.9 dBc |
| 1.2604 ns | -60.0 dBc | -54.0 dBc | -53.5 dBc |

The two windows differ by 0.86 dB at most in these twelve runs. The drift runs from -15 to +162 uV a cycle at tt, from +91 to +234 at ss and from +416 to +622 at ff. At tt the spur is lowest where the drift is nearly zero, that is where the offset balances the pump against the VCO's current. A loop finds that balance at whatever phase it locks, so we expect the worst phase to overstate the spur. At ff the offset is far from balance at every phase, about 20 to 30 fC a cycle on C1. We have not traced whether the VCO run overstates the current into the VCO there.

## Results

`signoff sim signoff/sampling_clock.toml pump --corner C`, schematic. The old bench was run from a copy of the project with the previous `pump.py`.

| corner | spur before | spur after | windows differ after | drift after | ref delay | static offset |
|---|---|---|---|---|---|---|
| tt | no figure (2.23 dB apart) | -59.7 dBc | 0.64 dB | +62 uV a cycle | 1.2604 ns | 48.9 ps |
| ss | -52.4 dBc | -50.6 dBc | 0.30 dB | +235 uV a cycle | 1.0868 ns | 77.9 ps |
| ff | -51.2 dBc | -50.6 dBc | 0.10 dB | +640 uV a cycle | 1.0868 ns | 75.1 ps |

Every corner now settles with more than 1.3 dB to spare, and the spur meets -40 dBc and the -45 dBc stretch goal at all three.

The machine was shared, so the CPU time was compared with the two benches run one after the other. The longer ripple run is paid for by the shorter transfer runs, and the bench costs about what it did. Against the clean-clone sign-off run's 2.83 to 2.97 CPU-minutes a corner, we expect it to stay within about 10 % (an estimate).

| corner | old bench | new bench | runs |
|---|---|---|---|
| tt | 1.04 CPU-min | 1.06 CPU-min | back to back |
| ss | 1.01 CPU-min | 0.97 CPU-min | back to back |
| ff | 1.40 CPU-min | 1.24 CPU-min | 20 minutes apart |

## Later change

The ripple run is now brought into balance by the bench itself, the VCO gain is read from a loaded and settled VCO, and one `ref` delay serves every corner in place of the worst of four phases. The tables above are from the earlier bench. The cause and the figures of the change are in `pump-balanced-run.md`.
