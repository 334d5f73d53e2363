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

Every figure below comes from one `signoff run signoff/sampling_clock.toml` through `.ci/run` on a clean clone of
8a5e627 on 2026-12-21, with `../shared` read-only beside it, an empty `HOME` and `CI=true`, on the schematic
netlists (no layout is drawn yet). That run ended `SIGNOFF OPEN`: every row that failed is on the pending list, and
all three planted faults were caught. With `ilfd_stage_swap` the quadrature error read 75.8 to 141.1 degrees, with
`filter_resistor` the margin read 15.3 to 21.7 degrees, and with `band_search` 21 of the 30 logic cases failed.
Rows marked "model" come from the edge-by-edge model (`sampling_clock/model.py`) fitted to transistor block runs
at the same corner, and the jitter is an estimate. Corners: tt (1.8 V, 27 C), ss (1.71 V, 85 C,
resistors and capacitors high), ff (1.89 V, -40 C, low). Rows that are not met, and parts not built yet, are listed
with their reasons in `signoff/pending`.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| `vco_low` | at most 1.41 GHz | 1.279 | 1.221 | 1.341 | vco | met |
| `vco_high` | at least 1.47 GHz | 1.568 | 1.509 | 1.630 | vco | met |
| `vco_overlap` | at least 0 MHz | 28.0 | 22.3 | 34.2 | vco | met |
| `jitter` | at most 1.5 ps rms | 0.83 (estimate) | | | model | met |
| `spur` | at most -40 dBc | -95.9 | -88.2 | -92.2 | pump | met (balanced run, one tank phase) |
| `supply_dj` | at most 10 ps pp | 4.23 | 7.96 | 3.22 | model | met (at the lock point) |
| `quadrature_corners` | at most 3 deg | 0.036 | 0.063 | 0.025 | ilfd | met |
| `quadrature` | at most 3 deg, 16 samples | 2.37 worst | | | ilfd | met |
| `duty` | at most 2 % | 0.17 | 0.60 | 0.96 | ilfd | met |
| `duty_mismatch` | at most 2 %, 16 samples | 0.72 worst | | | ilfd | met |
| `lock_time` | at most 40 us | 36.4 | 35.9 | 36.0 | model | met (worst of 8 starting phases) |
| `bandwidth` | 1 to 3 MHz | 1.28 | 1.18 | 1.21 | model | met (end of the lock range nearer a limit) |
| `phase_margin` | at least 50 deg | 54.5 | 57.7 | 54.1 | model | met (worst gain of the lock range, varactor lag included) |
| `lock_typical` | at most 50 ps | 28.9 | | | loop | met |
| `lock_corners` | at most 50 ps | 28.9 | 2.4 | 25.6 | loop | met |
| `model_agreement` | at most 20 % | 5.9 | 5.8 | 5.8 | loop | met |
| `power` | at most 36 mW | 14.02 | (12.38) | (15.68) | loop | met (the row is at tt) |
| `logic_bench`, `logic_cases` | 0 failures, at least 6 cases | 0 of 30 | | | logic | met (RTL around the model) |
| `logic_setup`, `logic_hold`, `logic_route` | | | | | flow | not built |
| `vco_start` (project) | at most 1.4 us | 0.233 | 0.240 | 0.249 | vco | met |
| `trim_direction` (project) | at least 1 MHz | 30.6 | 24.5 | 36.5 | ilfd | met |
| `trim_reach` (project) | codes 1 to 14 | 10 | 12 | 7 | ilfd | met |
| `trim_reach_mismatch` (project) | codes 1 to 14, 16 samples | 8 to 11 | | | ilfd | met |
| `phase_window_delay` (project) | 0.7 to 1.4 ns | 1.009 | 1.261 | 0.796 | window | met |
| `phase_window_skew` (project) | -50 to 50 ps, 16 samples | -21.6 worst | | | window | met |

Other figures that the same benches print:

| figure | tt | ss | ff | note |
|---|---|---|---|---|
| VCO gain at the lock point, MHz/V (vco bench, held `vctrl`) | 74.4 | 82.6 | 76.8 | plan 80 +-20 % |
| lock band and `vctrl` for 1.44 GHz | 2, 0.754 V | 1, 0.999 V | 4, 0.801 V | inside 0.6 to 1.2 V |
| varactor capacitance on `vctrl`, pF | 2.92 | 2.30 | 2.83 | inversion-mode slices; the model's C2 adds the 0.3 pF MIM and the pump |
| varactor lag pole and zero, MHz (model fit) | 6.00, 7.11 | 4.55, 5.04 | 7.91, 9.56 | gate networks of the slices |
| margin and bandwidth at the lock point's own gain (model) | 55.8 deg, 1.28 MHz | 57.9 deg, 1.47 MHz | 54.4 deg, 1.30 MHz | printed beside the judged figures |
| bandwidth at the lowest and highest gain of the lock range, MHz (model) | 1.28, 1.56 | 1.18, 1.50 | 1.21, 1.62 | |
| lock range in `vctrl`, V (model) | 0.69 to 1.10 | 0.66 to 1.15 | 0.70 to 1.06 | half a band step either side at the preset |
| offset pickup 20 to 60 ns after a `vctrl` step, % | 0.95 | 0.83 | 0.67 | under 2 |
| pushing, MHz/V | -6.9 | -16.8 | -7.1 | plan under 15; ss is over |
| ILFD lock range, input GHz | below 0.4 to 3.20 | below 0.4 to 2.64 | below 0.4 to 3.66 | at least 0.84 to 2.04 |
| ring free-running, codes 0 and 15, MHz | 348, 967 | 290, 829 | 426, 1135 | a higher code is faster |
| Icp R relative to nominal (model) | 1.022 | 1.014 | 1.020 | within +-10 % of 500 uA and 7.5 kohm |
| supply DJ, VCO term and edge term, ps pp (model) | 2.66, 1.57 | 5.94, 2.02 | 1.87, 1.34 | 18 mV pp at 10 MHz on VDD |
| pump UP and DN current at lock, uA (pump bench) | 512, 511 | 443, 441 | 602, 602 | |
| pump bench static offset, ps, and `vctrl` drift, uV a cycle | 43.2, -1.74 | 41.9, -0.50 | 39.4, 6.95 | the bench fails at 10 uV a cycle or more |
| loop `ngspice_minutes` | 40.7 | 38.2 | 43.9 | under 30 is the single-run form; see below |
| loop `lock_drift_ps` | 2.96 | 3.20 | 0.07 | at most 5 |
| loop outputs over the judged window: quadrature error, deg, and duty error, % | 0.09, 0.14 | 0.13, 0.55 | 0.09, 0.97 | |

The transistor loop starts from its preset codes with `vctrl` at the pump's preset and a 1 ns reference phase
step, in one ngspice run: the reference and `loop_en` are drawn at the first feedback edge after a 360 ns start.
The PFD is held in reset until `loop_en` rises. The loop is judged over the last 10 reference cycles of the 2.2 us
after `loop_en`, once the mean phase error moves less than 5 ps from one 10-cycle window to the next. The loop
bench then fits the model at the same corner, with the varactor lag, starts it in the same state, and compares the
phase error cycle by cycle (`model_phase.txt` in the run folder).

The model judges `phase_margin` and `bandwidth` over the whole lock range that calibration can leave, not at one
lock point, and `lock_time` at the worst of 8 starting phases of `loop_en` over a feedback period
(`doc/design_notes/model-lock-range.md`). It carries the pole and zero that the varactor slices' gate networks put
into the tuning response (`doc/design_notes/model-varactor-lag.md`). To hold the margin with both, the filter is
R 7.5 kohm and C1 61.2 pF, R C1 being kept at 0.46 us (`doc/design_notes/lpf-margin-with-lag.md`).

The jitter estimate at tt is 0.83 ps rms: the pump 0.69, the VCO 0.44, the filter resistor 0.10 and
the assumed reference 0.09 (`doc/plots/phase_noise.png`, `doc/design_notes/noise-estimate.md`). It is an estimate from `.noise` at the cycle's bias points and the impulse
sensitivity function of 20 charge kicks, because ngspice has no periodic noise analysis.

## Sign-off cost

The sign-off took 84.0 min and 332.3 CPU-minutes on 8 cores, as `.ci/run` printed it, and the whole of `.ci/run`
with its tests took 84.9 min. The bar for the
sign-off is 60 CPU-minutes on the machine of this kind whose sign-off printed 83.4 CPU-minutes and whose loop bench
took 7.8 ngspice minutes at tt. The design before these changes (commit d139714), with its loop bench run alone at tt
on this machine beside other runs (load 7 to 8 on 8 cores), printed 29.86 ngspice minutes, 3.83 times as long, so the
bar here is 230 CPU-minutes. The sign-off is over it: 332.3 CPU-minutes is about 87 at the speed of
the 83.4 machine. Only the ilfd deck was made cheaper, by about 5 CPU-minutes at that speed as estimated from its time points. The attempts on the vco
and loop benches were refused by their own settling and agreement checks and are recorded in
`doc/design_notes/signoff-cost.md`. The repairs added cost: the pump bench balances itself (`pump-balanced-run.md`)
at 1.4 times its old cost, the model bench's loaded-VCO run and lock-range points took what its shorter ring and
divider runs saved, and the loop bench printed 40.7 ngspice minutes at tt against the 29.86 of
the old design, with the new filter and pump. That rise was not traced.

Each bench's share of that run in minutes, as the wall time of each run folder from its first file to its last
(every ngspice run is single-threaded, so this is close to its CPU time), with the CPU time that the bench prints
itself in parentheses where it does:

| bench | tt | ss | ff | 16 samples at tt | total, min |
|---|---|---|---|---|---|
| loop | 44.0 (43.7) | 41.4 (41.1) | 47.3 (47.0) |  | 131.9 |
| model | 15.1 (15.0) | 11.9 (11.7) | 12.8 (12.7) |  | 39.4 |
| vco | 15.6 | 15.1 | 15.6 |  | 46.3 |
| pump | 8.1 (8.0) | 8.0 (7.8) | 8.8 (8.6) |  | 24.4 |
| ilfd | 5.2 | 4.8 | 5.7 | 21.4 | 37.1 |
| window | 0.2 | 0.2 | 0.3 | 3.3 | 4.0 |
| logic | 3.3 |  |  |  | 3.3 |
| fault `band_search` | 2.3 |  |  | | 2.3 |
| fault `filter_resistor` | 14.2 (14.1) | 11.1 (11.0) | 9.0 (9.0) | | 34.1 |
| fault `ilfd_stage_swap` | 3.1 | 2.8 | 3.5 | | 9.3 |
| all runs | | | | | 332.1 |

The loop bench's `ngspice_minutes` on this machine is over the 30 minutes a corner under which the specification
lets the loop run whole on transistors. On the 83.4 machine the same bench took 7.8 minutes.

## Running it

The project needs these tools on PATH: `ngspice` (45), `xschem`, Magic (8.3), Icarus Verilog (`iverilog`), the SKY130 PDK under
`$PDK_ROOT`, Python 3 with pip (cocotb and the rest are installed from `requirements.txt`), and `signoff`, the sign-off
command of these machines. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, and runs the main job: the whole transistor PLL at the typical corner, from preset codes with a 1 ns reference phase step |
| `make check` | the tests that CI runs (`.ci/run` calls it): measurement tests, then `signoff run` of `signoff/sampling_clock.toml` (every block, at every corner) and of `signoff/ilfd.toml` (the drawn ILFD: DRC, LVS, extraction and its own bench), the wall and CPU time of each and of both together, then the pending list |

Other targets: `make netlists`, `make layout` (the ILFD's layout, `build/layout/ilfd.mag`), `make test`, `make logic` (the logic bench alone), `make swaps` (the loop with the blocks swapped from behavioural to
transistors one at a time), `make plots`.

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | one leaf schematic a block, with the reason for each size beside the device |
| `layout/` | `ilfd.tcl`, the Magic script that draws the ILFD (`doc/design_notes/ilfd-layout.md`) |
| `spice/` | hand-written levels above the leaves (`sampling_clock`, `tspc_div16`, `phase_window`), the coil's pi model, behavioural stand-ins for loop bring-up |
| `benches/` | sign-off decks (`vco.sp`, `ilfd.sp` with its post script, `window.sp`, and `ilfd_core.sp` for the drawn ILFD alone), block design decks in `benches/blocks/` |
| `rtl/` | `pll_ctrl.sv`, the calibrating controller (rules and registers in `doc/pll_ctrl.rst`) |
| `sampling_clock/` | product Python: waveform measurements, the loop, model, pump and logic benches, the model's block fits, the noise and supply runs, the swap runs |
| `signoff/` | the sign-off configurations (`sampling_clock.toml` for every block, `ilfd.toml` for the drawn ILFD), the locked limits (copies, never edited), the pending list |
| `tests/` | measurement and model tests, the cocotb bench in `tests/logic/`, test inputs in `tests/cases/` (the model's fitted parameters there are generated by `python3 -m sampling_clock.model --params-out`), planted faults in `tests/faults/` |
| `doc/` | review table, design notes, the logic's rules, plots and their generator |
