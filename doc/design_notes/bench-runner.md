# Benches: one ngspice runner, and a model without simulation code

Every Python bench now starts ngspice through `sampling_clock/ngspice.py`. It writes the stand-alone run folder's `.spiceinit` (`set num_threads=1`, HSPICE binning) and the stand-alone kit header. It refuses a deck without `set num_threads=1`, runs ngspice in batch mode in the deck's folder, and reads the CPU time of the run from the children's resource usage. The log is checked in one way, and the `name = value` lines are read in one way. Before this change the loop, the pump bench, the block runs and the supply runs each had their own runner, three modules parsed `name = value` lines, and the loop read its CPU time through `os.times` while the rest used `getrusage`.

The model (`sampling_clock/model.py`) now holds only the loop's equations: the parameters, the gain and filter, the varactor lag's pole and zero, the edge-by-edge loop, the sequencer and the lock time. The `model` bench's entry point moved to `sampling_clock/model_bench.py` and the bench's command in `signoff/sampling_clock.toml` moved with it. The package imports in one direction only:

| module | imports from the package |
|---|---|
| `model`, `ngspice`, `waveform`, `fingers` | nothing |
| `spur` | `waveform` |
| `bench` (blocks, corners, preset codes, cell text) | `ngspice`, `fingers` |
| `supply`, `pump` | `bench`, `ngspice`, `waveform` (and `spur`) |
| `noise` | `bench`, `ngspice`, `supply`, `waveform` |
| `blocks` (the fits to block runs) | `bench`, `model`, `ngspice`, `spur`, `waveform` |
| `loop` | `bench`, `blocks`, `model`, `ngspice`, `waveform` |
| `model_bench` | `bench`, `blocks`, `model`, `ngspice`, `noise`, `supply` |

`tests/test_imports.py` checks that `import sampling_clock.model` loads no other module of the package and that no two modules import each other, directly or around a circle.

## Log check

A run fails on a non-zero exit, on a line matching `error`, `aborted`, `failed`, `singular`, `timestep too small` or `doAnalyses: TRAN` (any case), and so on every `loop_failed:` line and every measurement echoed as `failed`. Three warnings are tolerated, as the block runs tolerated them before: dynamic and true gmin stepping failed, and a singular matrix, because source stepping or the transient method then finds the operating point and a point never found still ends in an error or an abort. The deck's title line is not checked, because the pump bench's transfer deck is titled "charge a cycle against phase error". The loop's decks also tolerate `Warning: source stepping failed`, because their `optran` takes over then and the operating-point search reads that from the log.

This is the union of the four old checks, so some runs are held more strictly than before. The loop bench used to fail only on lines starting with `Error` or `loop_failed`, and the supply and noise runs did not fail on `failed`. Every ngspice log of the clean-clone sign-off run of eabfa78 (119 logs of the loop, model and pump benches at tt, ss and ff, and of the `filter_resistor` fault) passes the new check, apart from the title line and the loop's `source stepping failed` warnings handled above.

`ngspice.values` takes the last value of each wanted name and ignores a `meas` line's window. A missing name, a wanted line without a finite number (`failed`, `nan`, an empty value) anywhere in the log, or a garbled line fails the run. The loop used to read only the last line of a name. `tests/test_ngspice.py` covers the known answers and each failure with canned logs in `tests/cases/` and with small ngspice runs (a crash, a deck without one thread, a failed `meas`, a `loop_failed` check).

## Progress of `make loop`

`signoff sim` prints a bench's output only when the bench ends, and its `.spiceinit` sets `norefvalue`, so ngspice writes no simulated time there. `make loop` therefore runs the loop bench directly, `python3 -m sampling_clock.loop --transistors all --corner tt --out build/loop`, on the schematic netlists with the kit's `.lib` call. In that folder ngspice writes its `Reference value` lines into the log as it runs. The runner reads the last one every minute and prints, for example, `loop: 0.591 of 3.228 us simulated (18 %), 8 min`, where 3.228 us is the final time of the deck's `tran` line (the run stops at 2.8 us after `loop_en`, about 3.18 us). The bench also says when it looks for the operating point, starts the transient, reads the waveforms and fits the model. Under `signoff sim` the same lines go to the bench's `command.log`, with `running, N min` in place of the simulated time. The deck is unchanged, so no stop point or breakpoint is added.

## How it was checked

Every deck text that the benches build was written out at tt, ss and ff before the change (commit 33c647d) and after it, by calling the deck functions with fixed inputs, and the decks of the block, supply, noise and operating-point runs by stopping the runner when it was first called. The 81 decks (27 at each corner: the loop with and without a nodeset and with behavioural stand-ins, its operating-point deck, four pump decks, two supply and four noise decks, eleven block runs and the first decks of the supply and noise runs) and the nine set-up texts (two headers and the `.spiceinit` at each corner) are identical before and after.

The `loop`, `model` and `pump` benches were then run at tt with `signoff sim signoff/sampling_clock.toml BENCH --corner tt --out build/NAME -j 1` (schematic netlists with the ILFD extracted from its layout, as sign-off gives them), on commit 33c647d and after the change. The loop's `loop.sp`, its operating-point deck and its model block decks are identical, and so is its waveform table `loop.txt`, byte for byte.

| bench, figure at tt | before (33c647d) | after (3c9f9b1) | clean clone of eabfa78 |
|---|---|---|---|
| loop `power_mw` | 14.79 | 14.79 | 14.79 |
| loop `lock_phase_ps` | 21.41 | 21.41 | 20.64 |
| loop `lock_drift_ps` | 0.003037 | 0.003037 | 2.043 |
| loop `vctrl_final_v` | 0.7886 | 0.7886 | 0.7882 |
| loop `model_error_pct` | 5.929 | 5.929 | 5.93 |
| loop `model_c2_pf` | 3.243 | 3.243 | 3.243 |
| loop `model_vco_fast_ratio` | 0.8773 | 0.8773 | 0.8773 |
| loop `model_vco_lag_ns` | 26.84 | 26.84 | 26.84 |
| loop `clk_quad_error_deg` | 0.1316 | 0.1316 | 0.1322 |
| loop `clk_duty_error_pct` | 0.3357 | 0.3357 | 0.3349 |
| loop `ngspice_cpu_minutes` | 37.77 | 36.27 | 34.09 |
| loop `model_cpu_minutes` | 2.501 | 2.085 | 3.362 |

The clean-clone run of eabfa78 ran the loop for 2.2 us after `loop_en` and had the earlier ILFD trim ladder, so its loop figures differ a little from both runs here. The model bench's figures after the change are the same as that run's to every printed digit.

The `model` and `pump` benches print the same figures before and after, to every printed digit, and the same as the clean-clone run of eabfa78. Only their CPU time moves:

| bench at tt | figures | CPU minutes before (33c647d) | after (3c9f9b1) | after (ad6158f) |
|---|---|---|---|---|
| `model` | 27 figures, for example `bandwidth_mhz` 1.212, `phase_margin_deg` 55.75, `varactor_pole_mhz` 5.998, `varactor_zero_mhz` 6.923, `lock_time_us` 35.89, `supply_dj_pp_ps` 4.707, `jitter_rms_ps` 0.8692 (an estimate) | 10.45 | 9.716 | 13.63 |
| `pump` | 19 figures, for example `icp_up_ua` 511.8, `icp_dn_ua` 510.2, `static_offset_ps` 35.61, `kvco_mhz_per_v` 85.16, `ripple_uv` 54.76, `spur_dbc` -85.36 | 7.84 | 7.27 | 8.82 |

The loop run after the change was made on 3c9f9b1. The next commit only hands ngspice the deck's whole path in place of its name, and the model and pump benches were run again on it (last column), with the same figures.

`make loop` itself ran on 3c9f9b1 for 35.1 ngspice minutes (34.9 CPU minutes) and reported its progress every minute. It runs the xschem netlists of every block, so the ILFD's schematic in place of the drawn ILFD that `signoff sim` extracts, with the kit's `.lib` call. Its figures are therefore its own: `lock_phase_ps` 31.64, `power_mw` 14.29, `model_error_pct` 6.053, `clk_quad_error_deg` 0.09726, `clk_duty_error_pct` 0.2012 (schematic). The sign-off figures are the ones in the table above.

CPU times vary with the load of the machine (five sessions shared its eight cores), and the change does not alter what ngspice runs.
