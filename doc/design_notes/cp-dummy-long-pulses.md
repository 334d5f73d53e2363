# cp: the dummy node on acquisition-length pulses

While the loop acquires, the PFD gives single-sided pulses of up to about 20 ns, one every reference period. The dummy's tracking had been judged on 5 ns pulses only. On 20 ns pulses the dummy moves up to 64 mV from `vctrl`, against the plan's 20 mV.

## What the deck measures

`benches/blocks/cp.sp` holds `vctrl` on a source at each level from 0.4 to 1.4 V and drives:

- a 5 ns and a 20 ns UP-only pulse and a 5 ns and a 20 ns DN-only pulse, each alone. The distance is the largest `dummy - vctrl` from 1 ns before the pulse to 20 ns after its end.
- the same four pulses, each followed by a 200 ps overlap of UP and DN one reference period (22.2 ns) after the pulse's start, in place of the PFD's next pulse.
- the same overlap after a rest of about 100 ns.

The charge error is the charge that the overlap delivers to `vctrl` after a pulse, minus the charge of the same overlap after the rest. At rest the dummy sits about 5 mV above `vctrl` (the buffer's offset), so the error counts only what the pulse left behind. It reaches `vctrl` because `up_src` and `dn_src` sit at the dummy's voltage between pulses and jump to `vctrl` when the switches turn.

Each charge is integrated from 1 ns before the overlap to 12.2 ns after it. The deck integrates again to 17.4 ns and fails if the error moves by more than 1 fC, so the figure is read after the switched nodes have settled. The largest move seen was 0.45 fC. The deck also fails on any `meas` that did not return. The dummy's resting offset before the reference overlap agrees with the one before the first conditioned pulse within 0.6, 2.6 and 0.4 mV at tt, ss and ff (`rest_moved_mv`).

## Results

`benches/blocks/cp.sp`, schematic, ngspice run directly with `set ngbehavior=hsa` at the tt, ss and ff settings given in the deck's header. Each figure is the worst over the six `vctrl` levels, and the charge error keeps its sign.

| pulse | distance, tt | ss | ff | charge error, tt | ss | ff |
|---|---|---|---|---|---|---|
| UP only, 5 ns | 22.4 mV | 25.9 mV | 27.5 mV | +2.3 fC | +2.4 fC | -3.2 fC |
| DN only, 5 ns | 25.1 mV | 22.5 mV | 34.6 mV | +3.3 fC | -1.3 fC | +6.2 fC |
| UP only, 20 ns | 36.0 mV | 29.1 mV | 44.1 mV | +13.1 fC | +7.7 fC | +14.6 fC |
| DN only, 20 ns | 63.9 mV | 60.4 mV | 59.0 mV | -23.6 fC | -30.4 fC | -9.0 fC |

The 5 ns distances are the same as before the change. The worst 20 ns DN-only case lies at 1.4 V at every corner, where the sink is strongest against an UP current that has lost headroom (`cp-dummy-source.md`). The distance keeps growing through a long pulse, so the dummy integrates a difference between the steered current and its switched copy for as long as the pulse lasts. We have not split that difference into its parts.

The error is a small share of the pulse's own charge. The largest, 30 fC, follows a 20 ns pulse of about 10 pC, that is 0.3 %. In lock the pulses are a few hundred picoseconds long, and the 5 ns figures bound the error there.

## Cost

The deck now takes 186, 183 and 224 CPU seconds at tt, ss and ff on this machine, against 82 s at tt before. It is a design deck and is not part of the sign-off.
