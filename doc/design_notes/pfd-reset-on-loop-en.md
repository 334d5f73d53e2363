# pfd: held in reset while loop_en is low

The first transistor loop woke with the DN flip-flop set, and with the pump off nothing cleared it, so the loop began with a full-cycle DN error (see loop-pfd-wakes-in-dn.md). A real part starts the same way.

`pfd` now has a `loop_en` input, placed after `fb`:

| port | dir | meaning |
|---|---|---|
| `VDD`, `VSS` | supply | |
| `ref`, `fb` | in | reference and divided clock |
| `loop_en` | in | low holds both flip-flops cleared |
| `up`, `upb`, `dn`, `dnb` | out | pump switch drive |

The reset NOR gets one PMOS (1 um) in parallel with its series pull-up, gated by `loop_en`, and one NMOS (2 um) under its two pull-downs. While `loop_en` is low, `reset` is held high and `reset_n` clears both flip-flops. The extra NMOS is twice the width of the pull-downs above it, so the release of the reset is hardly slowed. The top level, the block bench and the behavioural stand-in take the new port.

benches/blocks/pfd.sp now starts with `loop_en` low and `fb` ahead of `ref`, and prints the highest `up` or `dn` level over 30 ns as `held_output_v`. At ss, with the `fb` input inverter also changed, it read 14 uV, and the reset pulse was 493 ps (499 ps before).
