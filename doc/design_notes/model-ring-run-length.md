# Model fit: length of the ring runs

The `ring` run of the model fit reads the free-running ring at trim codes 0, 3, 6, 9, 12 and 15, one transient each with the VCO present and off, and the other codes are interpolated (`model-fit.md`). Each transient waits 5 ns and then reads five periods of `q0` from its first rising crossing. Its length was 5 ns plus seven periods at a floor under every corner (80 % of the ss curve, 240 MHz at code 0 and 660 MHz at code 15), so at tt and ff the runs of the higher codes lasted nearly twice as long as their reading.

## Change

The codes run in rising order, and the ring is faster at a higher code (the fit fails otherwise). Every transient after the first now lasts 5 ns plus seven periods at the frequency just read for the code before it, where that is shorter than the floor gives. The length is worked out inside the ngspice run. A run whose code before it gave no reading keeps the floor, and a run cut short still fails its `meas`. The first code keeps the floor, since nothing is known before it.

Only the end of each transient moves, and every ring reading is the same to the six digits printed (`ring.log`), as is every figure of the bench (`model-bench-cost.md`).

## Results

Runs `signoff sim signoff/sampling_clock.toml model --corner C --out build/cost3/NAME`, before (`main_C`) and after (`cand1_C`). Time points of the six transients, codes 0 to 15:

| corner | ring at codes 0 and 15, MHz | before | after |
|---|---|---|---|
| tt | 447.9, 1014.0 | 1303, 984, 804, 687, 622, 560 (4960) | 1303, 710, 580, 489, 447, 404 (3933) |
| ss | 371.2, 828.1 | 1247, 941, 754, 642, 551, 492 (4627) | 1247, 822, 650, 546, 477, 431 (4173) |
| ff | 548.7, 1241.9 | 1382, 1061, 862, 748, 652, 605 (5310) | 1382, 629, 515, 443, 387, 362 (3718) |

The whole ring run took 15.4, 12.9 and 16.9 CPU seconds before and 13.9, 12.0 and 14.3 after, under loads of 4 to 11 on 8 cores.
