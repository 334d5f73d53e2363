# window: the slower fb edge offset the window

With identical cells, the fb delay is longer than the ref delay at every corner. The first cell, with a single 2/2 um input inverter driving the RC, read a skew of -29 ps at tt and -37 ps at ss in a scratch variant of `benches/window.sp` without mismatch. Nearly all of it appeared at the input node, which fell 11 ps after `ref` crossed 0.9 V but 34 ps after `fb` crossed 0.78 V.

`ref` rises in about 75 ps from the reference buffer, while `fb` rises in about 220 ps from the TSPC output stage on vddc. An inverter lags a slow input edge by more, and its output crosses mid-rail only when the input is past the threshold. A threshold well below the 0.78 V middle of `fb` makes up for the lag.

Attempts, with the skew at tt:
- A 4 um pull-down against a 0.84 um pull-up in the RC driver lowered the threshold to about 0.72 V and gave -24 ps. An 8 um pull-down (0.69 V) gave -23.6 ps.
- A weaker pull-up (0.42 um at 0.5 um gate length) gave -9 ps, but `b` no longer recharged fully within half a period, so the delay hung on the duty cycle. With a 1 um gate the delay fell to 0.55 ns.
- A small first inverter ahead of two buffers, so that the threshold stage drives only a gate, gave -20.2 ps with a standard pull-down.
- The same first inverter with a 4 um low-Vt pull-down (`nfet_01v8_lvt`) and a 0.42 um pull-up has a threshold of 0.63 V. It gave -7.4 ps at tt, -15.4 ps at ss and -1.9 ps at ff, and we kept it.
