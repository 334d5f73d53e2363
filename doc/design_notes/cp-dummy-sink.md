# cp: the dummy buffer could not sink a parked UP current

While DN is on alone, the 500 uA of UP is steered onto `dummy`, and the buffer's only pull-down was `XMN_a1_sink`, a fixed 40 uA. `dummy` then climbed at about 65 mV/ns. With a 5 ns DN-only pulse, benches/blocks/cp.sp at tt read `dummy` 326 mV above `vctrl` at 0.4 V and 267 mV above it at 1.4 V. A cycle-long DN pulse takes `dummy` to the rail, the UP source loses its headroom, and its drain charge lands in `vctrl` at the next UP pulse, so the pump is asymmetric beyond about 1 ns of phase error.

## Why a linear push-pull stage is not enough

The excess current is known in advance and is large. To hold `dummy` within 20 mV on its 7.2 pF while 500 uA arrives, a linear buffer needs a large-signal transconductance of about 25 mS, or a unity-gain bandwidth near 550 MHz. The folded buffer runs on 10 uA and closes at a few tens of MHz. A class-AB output would only stop the climb after the amplifier had slewed its gate, which takes nanoseconds at these currents.

## Fix

We added a switched sink on `dummy`, which is on exactly while the pump steers UP onto `dummy` and DN onto `vctrl`. The linear buffer keeps the DC level and now only corrects the difference between the sink and UP.

- `MN_pp_sink` (140/0.5) is biased from its own 50 uA leg and a 10/0.5 diode, decoupled by 7.2 pF (`pp_bias`). It does not share `dn_gate`, because its gate charge kicked `dn_gate` and moved the DN current (see the attempts below).
- `MN_pp_switch` (30/0.15) switches its source, so `dummy` sees no drain collapse at turn-on.
- The switch is driven by a NAND3 of the PFD outputs `dn`, `upb` and `loop_en` and one inverter. This is one stage ahead of the pump's own NOR and NAND drivers, which cancels most of the extra inverter's delay.

The sink carries no current while UP and DN switch together, so in lock it conducts only for the static offset. The pump's supply power rises by the 50 uA leg (cp.sp `power_mw` from 1.31 to 1.41 mW at tt).

When the matching source for UP-only pulses was added, the sink became 135/0.5 on a 25 uA leg with a 5/0.5 diode, and its NAND3 8/16 (`cp-dummy-source.md`). The figures below are from the first version.

## Results

benches/blocks/cp.sp, schematic, 5 ns DN-only pulse with `vctrl` held at each level from 0.4 to 1.4 V. The error is the largest distance of `dummy` from `vctrl` from 1 ns before the pulse to 20 ns after it.

| corner | dummy error, 0.4 to 1.4 V | dummy error, 0.6 to 1.2 V | UP/DN mismatch, 0.4 to 1.4 V |
|---|---|---|---|
| tt | 23.8 mV (1.4 V) | 20.6 mV | 0.68 % |
| ss (1.71 V, 85 C) | 27.2 mV (0.4 V) | 24.1 mV | 0.87 % |
| ff (1.89 V, -40 C) | 31.8 mV (1.4 V) | 23.2 mV | 0.75 % |

The 20 mV target is not met. What remains is made of three parts:

- the linear buffer's own offset, `dummy` sits 4 to 5 mV above `vctrl` before the pulse;
- about 10 mV while the sink turns on two gate delays after the pump's switches, and the same in the other direction when it turns off;
- the sink current rises with `dummy` (L = 0.5 um) while UP falls at high `vctrl`, so the sink is about 15 uA weak at 0.4 V and 35 uA strong at 1.4 V.

A cascode on the sink would remove the third part. It is not built yet.

## Attempts

All were run in scratch copies of cp.sp at tt (0.4, 1.0 and 1.4 V), except the last, which is the design above.

| sink | worst dummy error | what went wrong |
|---|---|---|
| none (class-A buffer) | 326 mV | the 40 uA pull-down |
| 400/2 copy on `dn_gate`, drain switched | 196 mV | the copy's drain collapsed while off, and its channel charge lifted `dn_gate` by 43 mV, so DN rose to 830 uA |
| 100/0.5 copy on `dn_gate`, drain switched | 169 mV | DN still rose 6 to 8 %, and the copy was weak |
| 100/0.5 on `pp_bias`, two series 8 um source switches on `dn_on` and `up_on_b` | 197 mV | 48 mV across the switches starved the copy |
| 280/1 on `pp_bias`, one 30 um switch | 90 mV | four times the gate charge, so `pp_bias` dropped at every turn-on |
| 140/0.5 on `pp_bias`, one 30 um switch, NAND of `dn_on` and `up_on_b` | 27 mV | one gate delay later than the NAND3 on the PFD outputs |
