# Loop bench: the filter held near the lock point before the step

The transistor loop used to start from the pump's preset (about 0.89 V) and spent most of the run slewing `vctrl` to the corner's lock point before the 1 ns step could settle. The lock points sit about 0.08 V below the preset at tt and 0.15 to 0.2 V above it at ss. The `lock_time` row is judged by the model bench from the preset, so the transistor run does not need to show that acquisition. It now starts near its own lock point, found inside the same ngspice run.

## What the transistor loop starts from

While `loop_en` is low the pump's preset switch ties `vctrl` to `vpreset`. The testbench holds `vpreset` through 100 ohm from a source (`Vhold`), and holds C1 (`xdut.xlpf.c1_top`) through 100 ohm to a copy of `vctrl`, so that both filter nodes start at the same voltage. Both holds are B-source conductances scaled by `1 - loop_en/vdd`, so they let go while `loop_en` rises, when the preset switch opens as well. The hold on `vpreset` leaves the ripple at twice the VCO frequency on `vctrl` as it is, because `vpreset` already carries its own 1.8 pF to ground.

- The VCO starts with the hold at 0.9 V.
- The free-running frequency is read from the three `fb` periods that follow 270 ns.
- At 360 ns the hold moves by the frequency error over 80 MHz/V, the VCO gain of the plan.
- From 430 ns the next rising `fb` edge is the aligned edge, as before. The reference is drawn 1 ns ahead of the following edges and the pump comes on 2 ns after it.

The run prints the first reading (`hold_first_mhz`), the moved hold (`hold_moved_v`), the mean `vctrl` over the two reference periods before the aligned edge (`vctrl_start_v`) and the VCO's offset from 1.44 GHz over the last three free-running `fb` periods (`start_offset_mhz`).

| run | corner | `hold_first_mhz` | `hold_moved_v` | `vctrl_start_v` | `start_offset_mhz` |
|---|---|---|---|---|---|
| `a_tt` | tt | 1447.50 | 0.8062 | 0.8081 | -0.89 |
| `a_ss` | ss | 1426.04 | 1.0745 | 1.069 | -1.82 |
| `c_ff` | ff | 1444.66 | 0.8418 | 0.8435 | -1.14 |

The one move lands within about 2 MHz of the target. The residue is the VCO's own start-up drift over the first reading, which is still about 1 MHz at 300 ns, and the gain's error over the move. A second move would cost another 100 ns or more of start, and the model's step response (below) shows that a start 15 mV off the lock point settles no later than one on it, so one move is kept.

## The model starts in the same state

`model.step_response` and `model.model_error_pct` take `start_v`. With it the model's `vctrl`, C1 and varactor lag voltage start at that value instead of the fitted preset, and the VCO runs on the fitted curve from there. The loop bench passes `vctrl_start_v`, so both start from the same held voltage and the same aligned edge, and are compared cycle by cycle over the whole record as before. `blocks.fit_step` is unchanged, and its tuning points (-0.35 to +0.45 V around the preset) still cover the lock point at every corner.

## Effect on the step

The ILFD is simulated from its extraction in every run here. `ref_tt` and `ref_ss` are the bench of 8313bd8, `a_tt` and `a_ss` are the held start with the run ended on the phase-error rule alone, and `c_ff` the held start with the amplitude rule of `loop-settled-end.md`. The folders are under `build/cost3/`.

| | `ref_tt` | `a_tt` | `ref_ss` | `a_ss` | `c_ff` |
|---|---|---|---|---|---|
| aligned `fb` edge | 369.7 ns | 436.3 ns | 378.6 ns | 445.8 ns | 449.6 ns |
| first phase error | 863 ps | 972 ps | 1186 ps | 961 ps | 971 ps |
| largest undershoot | -435 ps at cycle 14 | -68 ps at cycle 21 | none, -17 ps at the end | -125 ps at cycle 23 | -110 ps at cycle 18 |
| `vctrl` at the reference edges | 0.792 to 0.974 V | 0.825 to 0.903 V | 0.899 to 1.106 V | 1.080 to 1.169 V | 0.824 to 0.946 V |
| first cycle that meets the phase-error rule | 83 | 66 | 111 | 87 | 64 |
| `model_error_pct` | 5.99 | 4.93 | 11.92 | 6.14 | 4.72 |

At tt the first phase error is larger because the VCO no longer runs about 6 MHz fast when the pump comes on, and at ss smaller because it no longer runs slow. The undershoot falls to a sixth at tt. With the loop started from its lock point, the settling time is set by the loop's own response to the 1 ns step, which halves the window drift every 10 cycles at tt. The model fitted to `ref_tt`'s cells (`exp/fit_tt`) meets the rule at cycle 88 from the preset and at cycle 78 from its lock point, and at cycle 73 to 81 from 15 mV below or above it.

At ss the rule was first met at cycle 87 from the held start. From the preset (`ref_ss`) it was first met at cycle 111, 2.5 us after `loop_en`, and the window drift was still 2.3 ps at the end. `model_error_pct` at ss falls from 11.92 to 6.14, because the model no longer has to follow the slew.

## The VCO's start

The start before the aligned edge grew from 360 ns to 430 to 452 ns, for the reading and the move. We did not shorten it. The step fit takes the VCO as settled when the pump comes on, and the reading of the hold itself is off by the start-up drift. In `ref_tt` the free-running `fb` frequency fell from 1448.7 MHz over the period from 237 ns to 1445.8 MHz over the one from 347 ns, with `vctrl` held by the preset. An earlier reading would move the start further from the lock point, and an earlier aligned edge would put more of that drift into the step, as the 225 ns start of `signoff-cost.md` showed. The 70 ns between the move and the aligned search leave 10 % of the varactors' slow share of the move (26.5 ns lag at tt, 34.6 ns at ss).
