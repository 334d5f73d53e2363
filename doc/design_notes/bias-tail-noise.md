# bias: beta multiplier noise on the VCO tail

The VCO tail gate `vtail` is set by the diode `Mtd`, which carries 32 uA from `Mtail`, a 6 x mirror of the beta multiplier core on `nb`. `Rt` (7.5 kohm) and `Ct` filter `vtail` to VDD, so supply ripple reaches the tank as a current. The VCO's own 720 um tail gate loads that node, and the filter corner is near 3 MHz. The core's noise on `nb` therefore passed through the mirror and the diode onto the tank current up to a few MHz.

## What was seen

The jitter estimate at tt (`noise-estimate.md`, 1.96 ps rms against the 1.5 ps row) had a VCO term of 1.75 ps, and its source was `vtail`. A scratch `.noise` run of the bias netlist alone at tt, with `vtail` loaded by a 720/1 um pfet_01v8 as in the VCO, reads 155 nV/√Hz at 1 MHz on `vtail`. Its per-device summary at 1 MHz:

| device | nV/√Hz |
|---|---|
| `Mn1` | 125 |
| `Mn2` | 45 |
| `Mp1`, `Mp2` | 42 each |
| `Rs` | 42 |
| `Mtail` | 24 |
| `Mtd` | 10 |
| `Rt` | 10 |

The core devices dominate, and the tail devices add about 28 nV/√Hz together.

## Fix

The filter now sits on the gate of `Mtail` rather than on `vtail`.

- `Rf` (res_xhigh_po_0p35, 20 um, 150 kohm) feeds `nbf`, the gate of `Mtail`, from `nb`.
- `Cf1` and `Cf2` hold `nbf` to VSS, each a 5 pF MIM of 50 x 50 um (5000 um² together, which can be placed over the mirror and `Rf`). The corner is near 100 kHz.
- `Rt` and `Ct` are unchanged, so `vtail` still follows VDD and the tail turns on as fast as before.
- While `vco_en` is low, `Mdump` steers the tail current into `Mdd`, a copy of `Mtd`, through an inverter (`Mip`, `Min`). The drain of `Mtail` then sits at the same voltage in both states.

The steering is needed because `nbf` recovers slowly from any charge once it sits behind 150 kohm. Without it, `Mtail` goes from triode to saturation when `vco_en` rises, and the change of its channel charge kicks `nbf`. `vtail_settle_ns` at tt (`benches/blocks/bias.sp`, tail current within 1 %) was 417 ns before the change, 1203 ns with the filter alone and 516 ns with the steering.

Note that `nbf` settles slowly at power-up, about 7 us after the core starts for 1 % of the tail current. The sequencer enables the VCO only after the bias wait and the ILFD trim (13.1 us), so the block bench now raises `vco_en` 13 us after the supply. A sequence that enables the VCO sooner after power-up will start it with a low tail current.

The DC point does not move. At tt the block bench reads the same `icp` (50.35 uA, `icp_r_rel` 1.000), offsets (0.494, 0.780, 1.067 V), knee tracking error (78.6 mV), tail current (3.077 mA) and power (0.687 mW) before and after.

## Attempts

Every jitter figure is an estimate from `signoff sim signoff/sampling_clock.toml noise --corner tt` with a trial bench entry, shaped with the plan's loop values (the model's default parameters, 1.86 MHz and 59.7 degrees) as in `noise-estimate.md`. `start_us` is from the vco bench at tt. All are schematic, and every run but attempt 0 used the same VCO netlist.

| attempt | change | jitter, ps rms | VCO term, ps | `start_us` at tt | runs |
|---|---|---|---|---|---|
| 0 | none | 1.77 | 1.54 | 0.228 | `/tmp/runs/bias/base_noise_tt`, `/tmp/runs/vco/v3_tt` |
| 1 | `Rf`, `Cf1`, `Cf2` on the `Mtail` gate | 0.94 | 0.32 | 0.224 | `/tmp/runs/bias/a1_noise_tt`, `/tmp/runs/bias/a1_vco_tt` |
| 2 | attempt 1 with the tail current steered while `vco_en` is low | 0.94 | 0.32 | 0.238 | `/tmp/runs/bias/a2_noise_tt`, `/tmp/runs/bias/a2_vco_tt` |

Attempt 0 reads 1.77 ps rather than the 1.96 ps of `noise-estimate.md` because the VCO netlist changed in between. Attempt 1 met the row but moved `lock_vctrl_v` at tt by 4 mV and `kvco_mhz_per_v` by 0.8 %, which the enable kick on `nbf` explains. Attempt 2 is the design.

With attempt 1 the scratch `.noise` run reads 181 nV/√Hz on `vtail` at 100 kHz (271 before), 31 at 1 MHz (155) and 17 at 3.2 MHz (88). At 1 kHz the flicker noise of `Mtail` and `Mtd` sets it, and it stays at 1.6 uV/√Hz, which the loop suppresses. The pump is now the largest term (0.87 ps).

## Results

The vco bench (`signoff sim signoff/sampling_clock.toml vco --corner X`) with attempt 2, against the same bench on the netlists before the change (`/tmp/runs/vco/v3_tt`, `v3_ss` and `v3_ff`, which differ only in `bias`). Runs are `/tmp/runs/bias/a2_vco_tt`, `a2_vco_ss` and `a2_vco_ff`, schematic.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `f_low_ghz` | 1.2796 | 1.2796 | 1.2217 | 1.2217 | 1.3411 | 1.3411 |
| `f_high_ghz` | 1.5683 | 1.5683 | 1.5092 | 1.5092 | 1.6304 | 1.6304 |
| `overlap_mhz` | 28.03 | 28.03 | 22.30 | 22.30 | 34.22 | 34.22 |
| `lock_vctrl_v` | 0.7497 | 0.7497 | 0.9945 | 0.9945 | 0.7961 | 0.7961 |
| `kvco_mhz_per_v` | 73.81 | 73.80 | 82.86 | 82.85 | 76.07 | 76.06 |
| `vctrl_cap_pf` | 2.931 | 2.935 | 2.326 | 2.313 | 2.837 | 2.839 |
| `offset_pickup_pct` | 0.95 | 0.96 | 0.83 | 0.84 | 0.67 | 0.67 |
| `pushing_mhz_per_v` | -10.5 | -6.8 | -19.1 | -16.7 | -12.7 | -6.9 |
| `start_us` | 0.228 | 0.238 | 0.223 | 0.233 | 0.232 | 0.242 |

The VCO starts about 10 ns later at every corner, well inside the 1.4 us row. The static pushing falls, most likely because a supply step no longer reaches the tail current through `nb`.

The supply run (`python3 -m sampling_clock.supply` under `signoff sim` with a trial bench entry, 18 mV pp at 10 MHz on VDD, schematic) reads the VCO pushing below. The runs before the change used the same netlists with the old `bias` (`/tmp/runs/bias/base_supply_X`), and those after it are `/tmp/runs/bias/a2_supply_X`.

| corner | pushing before, MHz/V | pushing after, MHz/V | worst edge before, ps pp | worst edge after, ps pp |
|---|---|---|---|---|
| tt | 15.95 | 14.82 | 1.746 | 1.746 |
| ss | 23.99 | 23.71 | 2.357 | 2.357 |
| ff | 12.09 | 9.76 | 2.102 | 2.102 |

In the block bench's ripple case at tt (9 mV at 10 MHz on VDD), the tail current ripple falls from 0.24 to 0.20 % and `vtail_ripple_mv` from 0.27 to 0.26 mV. The pump current ripple moves from 0.132 to 0.136 %.
