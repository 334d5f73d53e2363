# ilfd bench: the 4.4 GHz end point of the lock search tried last

At the corners `benches/ilfd.sp` finds the ring's lock range on sines. The high edge was searched by a run at the end point of 4.4 GHz, then one at the planned 2.04 GHz, then five bisection steps. No corner locks at 4.4 GHz (the edges are 2.04 to 2.71 GHz), so that run only confirmed the bisection's upper bound, and at about 3.6 k time points it was 5 % of a corner.

The end point is now tried after the bisection, and only when every high step locked. A free step already bounds the edge below 4.4 GHz, and the bisection starts from 4.4 GHz as its free bound either way. A ring that locks at 4.4 GHz and at every step below it still prints `lock_high_above_ghz = 4.4`. Only a ring that locks at 4.4 GHz but not at some step below would print differently, and the bisection already assumes that no such ring exists.

The corner runs of `ilfd-drive-window.md` carry this change. Every lock figure is the same to every printed digit: `lock_low_below_ghz` 0.4 at every corner, and `lock_high_ghz` 2.4087, 2.04 and 2.7037 at tt, ss and ff (`build/cost3/main_s16`, `main_ss16`, `main_ff` against `new_tt16`, `new_ss16`, `new_ff`). The corner's lock search falls from 36.1 k to 32.5 k time points at tt (`exp/prof_tt`, `exp/prof_new_tt`, which also carry the shorter drive).
