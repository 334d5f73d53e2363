# Sampling clock

The sampling clock is a 1.44 GHz integer-N LC PLL on SKY130 for a four-way time-interleaved ADC. It locks to a
45 MHz reference, and a divide-by-two injection-locked ring (ILFD) in the loop gives four 720 MHz phases, 90 degrees
apart, to the sampling switches, each a 200 fF load. A TSPC divide-by-16 closes the loop, so N = 32. It runs from one
1.8 V supply (1.71 to 1.89 V) from -40 to 85 C. Supply ripple is the first design driver. Every block that sets an
edge time outside the loop bandwidth runs from `vddc`, a quiet rail made by a native NMOS follower with a filtered
gate, and only the last inverter of each output chain sits on VDD.

```
 ref 45M ──►┌─────┐ up/dn ┌────┐ vctrl ┌─────┐ vco_p/n ┌──────┐ q0..q270 ┌────────┐ clk0..clk270
            │ PFD ├──────►│ CP ├──┬───►│ VCO ├────────►│ ILFD ├────┬────►│ outbuf ├──► 4 x 200 fF
       fb ─►└─────┘       └────┘  │    └──▲──┘         └──▲───┘    │     └────────┘
       ▲                         LPF      │ band[2:0]     │ trim[3:0] (ladder DAC)
       │      ┌──────────┐                │               │        │ tap buffers (4, one used)
       └──────┤ TSPC ÷16 │◄──────────────────────────────────────────┘
              └──────────┘    vddc: quiet rail for ILFD, DAC, taps, TSPC and buffer pre-drivers
```

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), in the spec check of one `signoff run
signoff/sampling_clock.toml` through `.ci/run` on a clean clone on 2026-12-20. That run took 29.2 min and
112.5 CPU-minutes on 8 cores. Corners: tt (1.8 V, 27 C), ss (1.71 V, 85 C, resistors and capacitors high), ff
(1.89 V, -40 C, low). Rows that are not met, or whose bench is not built yet, are listed with their reasons in
`signoff/pending`.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| `vco_low` | at most 1.41 GHz | 1.292 | 1.232 | 1.354 | vco | met |
| `vco_high` | at least 1.47 GHz | 1.594 | 1.533 | 1.656 | vco | met |
| `vco_overlap` | at least 0 MHz | 29.8 | 23.7 | 34.4 | vco | met |
| `quadrature_corners` | at most 3 deg | 0.006 | 0.020 | 0.007 | ilfd | met |
| `quadrature` | at most 3 deg, 16 samples | 4.54 worst, 3 of 16 outside | | | ilfd | unmet |
| `duty` | at most 2 % | 0.63 | 0.75 | 3.00 | ilfd | unmet at ff |
| `duty_mismatch` | at most 2 %, 16 samples | 1.71 worst | | | ilfd | met |
| `lock_typical` | at most 50 ps | 5.9 | | | loop | met |
| `lock_corners` | at most 50 ps | 5.9 | 48.6 | 11.3 | loop | met |
| `power` | at most 36 mW | 13.38 | (11.87) | (14.82) | loop | met (the row is at tt) |
| `vco_start` (project) | at most 1.4 us | 0.230 | 0.145 | 0.236 | vco | met |
| `trim_direction` (project) | at least 1 MHz | 24.0 | 20.5 | 22.8 | ilfd | met |
| `jitter`, `spur`, `supply_dj`, `lock_time`, `bandwidth`, `phase_margin`, `model_agreement` | | | | | model, pump | not built |
| `logic_*` | | | | | logic, flow | not built |

Other figures that the same benches print:

| figure | tt | ss | ff | note |
|---|---|---|---|---|
| VCO gain at the lock point, MHz/V | 83.0 | 89.3 | 81.5 | plan 80 +-20 % |
| varactor capacitance on `vctrl`, pF | 2.81 | 3.36 | 2.22 | part of C2, which the plan puts at 1.8 pF in all (R1) |
| offset pickup 20 to 60 ns after a `vctrl` step, % | 0.86 | 1.12 | 0.74 | T1 |
| pushing, MHz/V | -12.6 | -13.3 | -14.5 | plan under 15 |
| band and `vctrl` for 1.44 GHz nearest 0.9 V | 3, 0.86 V | 1, 0.66 V | 5, 0.93 V | |
| loop preset band and final `vctrl` | 3, 0.82 V | 2, 1.17 V | 5, 0.95 V | the band nearest 1.44 GHz at the 0.9 V preset |
| ILFD lock range, input GHz | 0.50 to 2.79 | 0.48 to 2.40 | 0.45 to 3.17 | at least 0.84 to 2.04 |
| ring free-running, codes 0 and 15, MHz | 513, 915 | 527, 879 | 598, 1007 | a higher code is faster |
| loop `ngspice_minutes` | 19.1 | 18.6 | 21.6 | under 30 at every corner, so the loop runs whole on transistors |
| loop `lock_drift_ps` | 0.09 | 0.73 | 0.01 | move of the mean phase error into the judged window, at most 5 |

The transistor loop starts from its preset codes with `vctrl` at the pump's 0.89 V preset and a 1 ns reference
phase step, and is judged over the last 10 reference cycles of a 3 us run after `loop_en`. It is within 50 ps
about 1 us after `loop_en` at tt and ff. At ss the VCO starts about 18 MHz off at band 2, so the loop takes 1.4 us to cross zero, and
it settles on a static offset of 48.6 ps, which leaves 1.4 ps of margin. We read that offset as pump mismatch with
`vctrl` at 1.17 V and the supply at 1.71 V, not yet traced, and expect the pump repairs that follow the review (T9 in
`doc/design_review.rst`) to recover margin there. The varactor offsets are now driven from under 1 kohm
(`doc/design_notes/bias-offset-source.md`), which removed the slow tail of the first loop.

The VCO tuning curves (`doc/plots/vco_tuning.png`) and the lock transient (`doc/plots/lock_transient.png`) are
drawn by `doc/plots/make_plots.py` from the tt folders of `signoff sim signoff/sampling_clock.toml vco loop` runs of
the same sources, which print the same figures as the sign-off run.

Design notes in `doc/design_notes/` record each failure met on the way, and `doc/design_review.rst` holds the
review table.

## Running it

The project needs these tools on PATH: `ngspice` (45), `xschem`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with
pip, and `signoff`, the sign-off command of these machines. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, and runs the main job: the whole transistor PLL at the typical corner, from preset codes with a 1 ns reference phase step |
| `make check` | the tests that CI runs (`.ci/run` calls it): measurement tests, then `signoff run signoff/sampling_clock.toml` at every corner, its wall time and CPU time, then the pending list |

Other targets: `make netlists`, `make test`, `make swaps` (the loop with the blocks swapped from behavioural to
transistors one at a time), `make plots`.

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | one leaf schematic a block, with the reason for each size beside the device |
| `spice/` | hand-written levels above the leaves (`sampling_clock`, `tspc_div16`), the coil's pi model, behavioural stand-ins for loop bring-up |
| `benches/` | sign-off decks (`vco.sp`, `ilfd.sp` with its post script), block design decks in `benches/blocks/` |
| `sampling_clock/` | product Python: waveform measurements, the loop bench, the swap runs |
| `signoff/` | the sign-off configuration, the locked limits (a copy, never edited), the pending list |
| `tests/` | measurement tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | review table, design notes, the logic's rules, plots and their generator |
