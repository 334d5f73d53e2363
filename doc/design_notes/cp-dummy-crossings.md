# cp: dummy node at the crossings

The pump's dummy node must stay within 20 mV of `vctrl` through a 5 ns single-sided pulse (review T9). It misses that at the sign-off corners already (22 to 35 mV, `cp_dummy_tracking` in `signoff/pending`, `cp-dummy-sink.md`, `cp-dummy-source.md`), and by more at the crossings. `benches/blocks/cp.sp`, schematic, run of `make crossings`:

| crossing | UP only, mV | DN only, mV | worst level |
|---|---|---|---|
| ss, 1.71 V, -40 C, R and C high | 32.1 | 39.5 | DN only at 1.4 V |
| ff, 1.71 V, 85 C, R and C low | 30.0 | 54.3 | DN only at 0.4 V |
| ss, 1.71 V, 85 C, R and C low | 37.2 | 32.6 | UP only |
| ff, 1.89 V, -40 C, R and C high | 26.3 | 34.0 | DN only |

At ff and 85 C the DN-only error is 50.7 mV at 0.6 V and 24.8 mV at 1.2 V, so it stays over 20 mV across most of the loop's lock range (0.69 to 1.10 V there). The currents and their match are fine: UP and DN are 486 to 511 uA and within 1 % of each other at every crossing.

## Cause

Not separated at the crossings. At the sign-off corners the dummy's buffer cannot follow the steered current closely over a 5 ns pulse (the notes above). The largest error here is at ff and 85 C with the low supply and low `vctrl`, where the buffer's output devices have the least headroom.

## Proposed fix

No new attempt was made here. The three attempts on record are in the two notes above, and the crossing figures are the ones a fix must meet as well.
