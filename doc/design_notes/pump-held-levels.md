# Pump bench: the held tuning run ends once the fit has its levels

The held tuning run of the pump bench gives the lock point from which the transfer, ripple and gain runs start. It holds `vctrl` at 0.6, 0.85, 1.1 and 1.35 V (80 ns, then 35 ns a level, 12 ps steps) with the VCO and the ILFD at trim 8, and reads the frequency at the end of each level. The lock point is the root of a quadratic through the two levels around 1.44 GHz and the level above them, or the level below where there is none above. The 1.35 V level is therefore used only where 0.85 V reads below 1.44 GHz.

## Change

- The deck stops at the end of the third level (150 ns). It resumes for the fourth level only where the second level read below the target, so the run up to 150 ns is the same either way.
- The bench takes three levels only where the second reaches the target, and refuses a run that stopped where it needed the fourth.
- `tests/test_spur.py` runs the deck's control section in ngspice on a behavioural oscillator with two slopes, one where the second level reaches the target and one where it does not. The run must end within 1 ns after the third level in the first case and run all four in the second.

## Results

Schematic runs with the ILFD from its extraction, `signoff sim signoff/sampling_clock.toml pump --corner C --out build/cost3/NAME`, with the bench of 8313bd8 (`main_tt`, `main_ss`, `main_ff`) and this change (`new_tt`, `new_ss`, `new_ff`).

| corner | lock point | levels run | simulated | levels read, GHz, before | after |
|---|---|---|---|---|---|
| tt | 0.8265 V | 3 | 150 ns instead of 185 ns | 1.42424, 1.44181, 1.46318, 1.47998 | 1.42424, 1.44181, 1.46318 |
| ss | 1.088 V | 4 | 185 ns | | the same |
| ff | 0.8607 V | 4 | 185 ns | | the same |

`lock_vctrl_v` is the same as before to every printed digit at all three corners, so the runs that start from it are unchanged. With the ILFD extracted, the lock point lies above 0.85 V at ss and ff, so only tt gains. The CPU time is given in `pump-judged-windows.md`, with the run pairs of the whole bench.
