# window: the slower fb edge offsets the window

With identical cells, the fb delay is longer than the ref delay at every corner. The first cell, with a 2/2 um input inverter, read a skew of -29 ps at tt and -37 ps at ss in a scratch variant of `benches/window.sp` without mismatch. Nearly all of it appears at the input node `a`, which fell 8 ps after `ref` crossed 0.9 V but 28 ps after `fb` crossed 0.78 V.

`ref` rises in about 75 ps from the reference buffer, while `fb` rises in 220 to 280 ps from the TSPC output stage on vddc. An inverter input on a slow edge spends longer near its threshold, and the Miller charge of M2 lifts `a` before it falls.

Attempts:
- A stronger pull-down (4 um against 0.84 um) lowered the input threshold, and the skew became -25 ps at tt.
- A 0.42 um pull-up at 0.5 and 1 um gate length lowered it further. With a 1 um gate the pull-up no longer recharged `b` within half a period, and the delay fell to 0.55 ns, so we dropped it.
- An 8 um pull-down gave the final -23.6 ps at tt, -33.3 ps at ss and -15.9 ps at ff, with a mismatch mean of -19.7 ps.

The offset stays within the 50 ps limit with 15 ps of margin over the 16 samples at tt. The bench measures each delay from the middle of its own input swing. The window flops see `fb` at about VDD/2, which is later than its middle, so the offset that they see is smaller than the figure.
