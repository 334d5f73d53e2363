# Pump bench: judged windows from the third edge after the free move

The ripple run of the pump bench holds the PFD, pump, filter, VCO and ILFD on transistors, with `ref` and `fb` divided from the tank. It brings the pump into balance with two tied Newton steps on the `fb` delay and one free step (`pump-free-balance.md`), and then reads the spur, the drifts and the upper point of the loaded gain over two windows of three reference cycles. The windows started at the first reference edge after 510 ns, about 140 ns after the free move at 369 ns, and the run simulated 672 ns at 13.9 ps. That is 49.4 k time points at tt and two thirds of the bench's CPU time.

## Change

- The judged windows start at the first reference edge after 420 ns, which is edge 19 counted from the first at every corner (edge 23 before). It is the third edge after the free move, 61 ns after it.
- The run ends 1 ns after the last of the seven edges that the two windows need. After the free move the deck extrapolates the edges from the first one and the free reading's edge, echoes the first judged edge (`judged`) and stops there. The bench reads its windows from a quarter cycle before that edge, so an extrapolation off by a few ps cannot shift them by a cycle, and it refuses a run that echoes no such edge or one outside the cycle after 422 ns. The transient's own stop, 7.3 cycles after 420 ns, still bounds the run.
- The balance search, the ties and every check are unchanged: the spur may move 2 dB at most between the windows, C1 must drift less than 10 uV a cycle, and the gain may move 1 % at most between its windows.

`tests/test_spur.py` runs the search on a behavioural pump with a start for the judged windows, and checks that the run echoes the first edge from there and ends within 1.5 ns after the seventh.

## Why three edges are enough

The new run is the old run cut short, so its figures are those of windows from edge 19 of the old record. The table gives the figures of the old runs (`build/cost3/main_tt`, `main_ss`, `main_ff`) read from each edge between the free move and the old start, with the bench's own code.

| corner | first edge | `spur_dbc` | `ripple_uv` | `spur_settle_db` | `c1_drift_uv_per_cycle` | `vctrl_drift_uv_per_cycle` | `kvco_mhz_per_v` |
|---|---|---|---|---|---|---|---|
| tt | 17 | -72.07 | 262.7 | -0.08 | 3.65 | -0.9 | 84.53 |
| tt | 18 | -71.99 | 262.5 | -0.17 | 3.35 | -4.2 | 84.55 |
| tt | 19 | -71.76 | 263.9 | -0.35 | 2.96 | -4.9 | 84.55 |
| tt | 20 | -72.06 | 265.5 | 0.09 | 2.84 | 5.3 | 84.57 |
| tt | 21 | -71.95 | 268.9 | 0.21 | 3.02 | 7.2 | 84.56 |
| tt | 22 | -71.96 | 268.7 | 0.16 | 3.25 | 8.9 | 84.56 |
| tt | 23 | -71.88 | 270.8 | 0.17 | 3.55 | 10.0 | 84.57 |
| ss | 17 | -70.32 | 343.3 | -0.11 | 4.97 | 18.1 | 78.86 |
| ss | 18 | -69.85 | 360.2 | -0.17 | 5.07 | -0.7 | 78.87 |
| ss | 19 | -69.74 | 371.8 | 0.90 | 5.39 | 29.5 | 78.88 |
| ss | 20 | -70.43 | 336.2 | -0.18 | 5.90 | 7.8 | 78.92 |
| ss | 21 | -70.01 | 343.5 | -0.41 | 5.72 | -3.5 | 78.93 |
| ss | 22 | -69.74 | 360.5 | -0.27 | 5.32 | -7.3 | 78.93 |
| ss | 23 | -69.70 | 373.3 | 0.91 | 5.54 | 29.8 | 78.93 |
| ff | 17 | -71.02 | 293.6 | 0.64 | 6.11 | 27.8 | 86.21 |
| ff | 18 | -70.95 | 279.4 | -0.50 | 6.48 | -2.8 | 86.21 |
| ff | 19 | -71.10 | 291.0 | 0.27 | 6.38 | 14.2 | 86.22 |
| ff | 20 | -71.02 | 277.7 | -0.48 | 6.28 | -5.9 | 86.22 |
| ff | 21 | -71.17 | 288.6 | 0.28 | 6.10 | 14.1 | 86.23 |
| ff | 22 | -71.09 | 276.6 | -0.44 | 6.06 | -4.9 | 86.23 |
| ff | 23 | -71.18 | 288.2 | 0.32 | 5.96 | 15.3 | 86.24 |

- The free move at ss (+1.0 ps) turned C1's drift from about -7 to +5.5 uV a cycle. From edge 17 on, C1 drifts 4.97 to 5.90 uV a cycle at ss, 2.84 to 3.65 at tt and 5.96 to 6.48 at ff, with no trend after edge 18.
- The ripple read over three cycles repeats every four cycles at ss (336, 343, 360 and 372 uV) and every two at ff (291 and 277 uV). We have not traced its cause, but the reference period jumps by 7 to 14 ps every few cycles (`pump-free-balance.md`), which fits. Windows from edge 17, 18, 20 or 21 would read the ss spur 0.1 to 0.7 dB lower than edge 23 did, because they meet this pattern elsewhere. Edge 19 meets it where edge 23 did, so the start was not moved further.
- At tt the ripple still rises by about 1 uV a cycle (262.5 to 270.8 uV from edge 18 to 23), about 0.2 dB over the whole span, which is the size of the spread from one edge to the next.
- `vctrl_drift_uv_per_cycle` moves between -7 and +30 uV a cycle from one edge to the next, because `vctrl` follows each pulse's charge while C1 averages it. It is printed and not judged.
- The gain moves by under 0.06 % over these starts.

## Results

Schematic runs with the ILFD from its extraction, `signoff sim signoff/sampling_clock.toml pump --corner C --out build/cost3/NAME`, with the bench of 8313bd8 (`main_*`) and the bench with this change and `pump-held-levels.md` (`new_*`). Figures not listed (`lock_vctrl_v`, the pump currents, mismatch and overlap, `transfer_offset_ps`, the three `search_N_charge_fc`, `static_offset_ps`, `vco_ghz`, `loaded_lock_vctrl_v`) are the same to every printed digit.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `spur_dbc` | -71.88 | -71.76 | -69.70 | -69.74 | -71.17 | -71.09 |
| `ripple_uv` | 270.8 | 263.9 | 373.3 | 371.8 | 288.2 | 291.0 |
| `spur_settle_db` | 0.1722 | -0.3474 | 0.9091 | 0.9041 | 0.3246 | 0.2717 |
| `c1_drift_uv_per_cycle` | 3.552 | 2.955 | 5.537 | 5.386 | 5.96 | 6.382 |
| `vctrl_drift_uv_per_cycle` | 9.982 | -4.913 | 29.79 | 29.53 | 15.31 | 14.22 |
| `kvco_mhz_per_v` | 84.57 | 84.55 | 78.93 | 78.88 | 86.24 | 86.22 |
| `kvco_settle_pct` | -0.01485 | 0.01261 | 0.07613 | 0.1294 | -0.01118 | -0.002711 |
| ripple run, simulated | 672 ns | 564 ns | 672 ns | 565 ns | 672 ns | 563 ns |
| ripple run, time points | 49373 | 41451 | 49088 | 41299 | 49869 | 41830 |

Every figure lies within its spread over the starts above. The same change with the run still ending 7.3 cycles after 420 ns (`cand_tt`, `cand_ss`) printed the same figures to every digit, with 42769 and 42522 time points.

## Cost

The decks of `main_tt` and `new_tt` were run by ngspice side by side on the same machine (`build/cost3/exp/sbs/old`, `new`).

| run | old | new | load |
|---|---|---|---|
| ripple | 147.7 CPU s | 125.2 CPU s (-15 %) | 5 to 7 |
| held tuning (`pump-held-levels.md`) | 25.5 CPU s | 20.9 CPU s (-18 %) | under 1 |

The transfer and gain decks did not change. The whole bench printed 3.86, 3.58 and 3.84 CPU-minutes before (load 4 to 7) and 3.68, 3.23 and 3.83 after (load 7 to 11) at tt, ss and ff. Run again at tt and ff together on a quieter machine (load 1 to 5, `idle_tt`, `idle_ff`), it printed 3.18 and 3.40 CPU-minutes, of which the ripple run took 120.4 and 126.0 s and the gain run 41.3 and 42.0 s. The bench therefore stays above 3 CPU-minutes a corner on this machine. By time points the bench falls from about 91 k to 80 k at tt and to 83 k at ss and ff (12 % and 9 %), with the held and gain runs counted from their length and step.

## Not changed

- The tied readings wait for the VCO's start-up. At tt the ties take up 60.3, 27.8, 13.5, 6.6, 3.3, 1.6 and 0.8 fC in reference cycles 1 to 7, falling by about half a cycle, and the first reading (cycles 5 and 6) still carries about 2.4 fC of it, which the second step takes back. A schedule shorter by even one cycle changes every `search_N_charge_fc` and the static offset.
- Windows from edge 17, right after the free move, would save two more cycles, but at ss they read -70.32 dBc against -69.70.
