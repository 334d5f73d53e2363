# Pump bench: an earlier release of the second VCO (not taken)

The pump bench reads the loaded VCO gain as the slope between the balanced ripple run and a second VCO 40 mV below the lock point, with `vctrl` on an idle pump and the filter. The second VCO is tied until 180 ns, free from 200 ns, and read in two windows of 32 tank periods from 205 ns. The gain run is 254 ns at 13.9 ps, about 18 k time points and a fifth of the bench's CPU time. The bench refuses the gain if the slope through the first windows differs from the slope through the second by more than 1 % (`kvco_settle_pct`).

## What was tried

We reran the gain decks of `main_tt` and `main_ss` (build/cost3) with the ties fading from 100 to 120 ns instead of 180 to 200 ns, saving from 90 ns (`build/cost3/exp/gain_tt`, `gain_ss`). The gain was then read against the ripple run's judged windows of `new_tt` and `new_ss` (`pump-judged-windows.md`), as the bench reads it, with the second VCO's windows starting at each time below.

| second VCO read from | tt `kvco_mhz_per_v` | tt `kvco_settle_pct` | ss `kvco_mhz_per_v` | ss `kvco_settle_pct` |
|---|---|---|---|---|
| 125 ns | 84.309 | 0.990 | 77.867 | 2.106 |
| 140 ns | 84.504 | 0.494 | 78.404 | 1.299 |
| 150 ns | 84.598 | 0.338 | 78.646 | 0.910 |
| 160 ns | 84.632 | 0.210 | 78.795 | 0.645 |
| 170 ns | 84.634 | 0.121 | 78.890 | 0.449 |
| 205 ns, ties until 180 ns (the bench) | 84.549 | 0.013 | 78.880 | 0.129 |

After the release the second VCO and its `vctrl` keep drifting together for some 80 ns, and not along the tuning curve, so its gain reading settles with the time since the release. At ss a read from 150 ns would pass the 1 % check by less than 0.1 %, and a read from 170 ns still moves `kvco_settle_pct` to 0.45 % against 0.13 %.

## Decision

Not taken. The shortest run that keeps the gain and its settling within their spread saves at most 35 ns of 254 ns, about 6 CPU-seconds a corner, and moves `kvco_settle_pct` well beyond its spread at ss. The gain run stays as it is.
