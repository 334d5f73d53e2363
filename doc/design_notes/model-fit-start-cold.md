# model: the fit's VCO start run ends too soon at the cold crossings with high passives

`blocks.fit` stopped at two crossings with "the VCO is still more than 0.2 % off ... before the end of the start run": ss, 1.71 V, -40 C and ff, 1.89 V, -40 C, both with high resistors and capacitors (`build/crossings/ss_cold/model`, `build/crossings/ff_rc_high/model`, run of `make crossings`). Without the fit there are no model figures (bandwidth, margin, Icp R, lock time) there, and no calibration to hold hot.

## Cause

The start run (`vco_start_run`) is 320 ns long, with `vco_en` at 5 ns, and the fit needs four 10 ns windows within 0.2 % of the settled frequency after the start. At every corner the VCO first runs at 1.6 to 1.8 GHz for 100 to 160 ns after `vco_en`, before the bank and the offsets settle, and then creeps to its settled frequency. Frequency over 10 ns windows of the fit's own start runs (GHz, schematic blocks, extracted ILFD):

| window end, ns | 100 | 160 | 200 | 240 | 280 | 320 |
|---|---|---|---|---|---|---|
| ff sign-off corner | 1.7622 | 1.4494 | 1.4438 | 1.4394 | 1.4373 | 1.4362 |
| ss sign-off corner | 1.7314 | 1.5834 | 1.4495 | 1.4454 | 1.4433 | 1.4424 |
| ss, -40 C, R and C high | 1.5697 | 1.1067 | 1.4313 | 1.4426 | 1.4426 | 1.4412 |
| ff, -40 C, R and C high | 1.6382 | 1.4120 | 1.4300 | 1.4484 | 1.4468 | 1.4446 |

At the two cold crossings with high passives the VCO dips and overshoots before it creeps back, so it is within 0.2 % only about 0.3 us after `vco_en`. The vco deck at the same crossings prints `start_us` 0.299 and 0.311 us, well inside the 1.4 us of `vco_start`, so the VCO itself is not at fault. The fit's run is too short to show the start there, and it refuses it, as it should.

## Proposed fix

Lengthen the start run of `vco_start_run` to 640 ns. Its CPU time doubles (45 to 48 CPU-seconds a corner here, so about 50 more). The crossings script does this for its own fits at the two crossings only (`--long-start`), with a copy of the start run that differs only in its length, and records those fits as `model_long_start`.

## Other runs too short or too coarse at these crossings

- The supply runs (`supply.sensitivities`) at ss and -40 C refused their run: an output delay still drifts 4.34 ps a ripple period after their 40 ns settle, against 2 ps. With the edge run settled for 300 ns before the same 2.1 ripple periods (`supply_long_settle` in the crossings script, a copy of the two runs that differs only in that settle) the drift is within its limit and the supply DJ is 4.50 ps pp. The same change in `supply.py` at the cold crossings would cost about 200 more CPU-seconds a run.
- The fit's two-step bisection of the ILFD lock range reads its top as 1.44 GHz at ss and -40 C (locked at 1.44 GHz, not at 2.32 or 1.88 GHz), where the ilfd deck finds 1.7175 GHz. With that bound the model's ring sits at the edge of its lock range at the lock point, and the cold start at this crossing did not lock within 8 windows. A third bisection step would try 1.66 GHz, inside the deck's range. The held run in `doc/crossings.rst` takes the deck's 1.7175 GHz for this reason.
