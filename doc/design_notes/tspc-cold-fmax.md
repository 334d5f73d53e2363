# tspc: highest dividing frequency under 1 GHz at ss and -40 C

At the slow, cold crossing `benches/blocks/tspc.sp` prints `fmax_ghz = 0`: the chain miscounts at 1.0 GHz, the first step of its search for the highest input frequency, so every measure of that step fails. It still divides by 16 at 720 MHz from all three forced states (`states_dividing` 3, ratio 16.0004) and holds its state at 300 MHz (`slow_ok` 1). Run of `make crossings` at ss, 1.71 V, -40 C with high resistors and capacitors, schematic, `vddc` 1.361 V from the vddc bench at the same crossing (`build/crossings/ss_cold/tspc`).

Scratch runs of the same deck with the search in 50 MHz steps from 0.75 GHz:

| `vddc`, V | highest frequency divided, GHz |
|---|---|
| 1.361 (vddc bench at the crossing) | 0.95 |
| 1.42 | at least 1.0 (the last step tried) |

Every other crossing reads 2.0 GHz, the top of the search. The ring feeds the chain at 720 MHz in lock and at up to 756 MHz when it follows the VCO's top band at this crossing (1.512 GHz), and its free-running frequency there is 663 MHz at most, so the chain works with about 25 % to spare.

## Cause

The chain is dynamic logic on `vddc`. At ss and -40 C the thresholds are highest while `vddc` is lowest (the native follower's own threshold rises when cold), so the overdrive of the clocked devices falls on both counts.

## Proposed fix

Not applied. The margin is enough for the ring's frequencies, but it is small beside the 2 GHz at the other corners. Either raise `vddc` when cold (the follower's gate network, `vddc-short-native.md`) or widen the clocked devices of the first stage (`tspc_div2`, which sees 720 MHz), and rerun the bench at the corners and the four crossings.
