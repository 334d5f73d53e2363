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

Every figure below comes from one `signoff run signoff/sampling_clock.toml` through `.ci/run` on a clean clone on
2026-12-21, with the schematic netlists (no layout is drawn yet). That run ended `SIGNOFF OPEN`: every row that
failed is on the pending list, and all three planted faults were caught. It took 18.3 min and 71.1 CPU-minutes on
8 cores. Rows marked "model" come from the edge-by-edge model (`sampling_clock/model.py`) fitted to transistor
block runs at the same corner, and the jitter is an estimate. Corners: tt (1.8 V, 27 C), ss (1.71 V, 85 C,
resistors and capacitors high), ff (1.89 V, -40 C, low). Rows that are not met, and parts not built yet, are listed
with their reasons in `signoff/pending`.

The run before it took 55.9 min and 210.9 CPU-minutes. Since then the loop bench makes one ngspice run instead of
two and the model bench's supply, noise and sweep runs are shorter (`doc/design_notes/loop-single-run.md`,
`doc/design_notes/model-bench-time.md`). Those changes account for part of the drop, and the rest is not
separated. CPU time on this machine grows with its load: the old two-pass loop bench took 27.1 ngspice minutes at
tt in that run and 12.8 when it was rerun on the same cells beside fewer other runs.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| `vco_low` | at most 1.41 GHz | 1.279 | 1.221 | 1.341 | vco | met |
| `vco_high` | at least 1.47 GHz | 1.568 | 1.509 | 1.630 | vco | met |
| `vco_overlap` | at least 0 MHz | 28.0 | 22.3 | 34.2 | vco | met |
| `jitter` | at most 1.5 ps rms | 0.91 (estimate) | | | model | met |
| `spur` | at most -40 dBc | -59.7 | -50.6 | -50.6 | pump | met (worst of four tank phases at each corner) |
| `supply_dj` | at most 10 ps pp | 4.24 | 7.76 | 3.29 | model | met |
| `quadrature_corners` | at most 3 deg | 0.036 | 0.066 | 0.025 | ilfd | met |
| `quadrature` | at most 3 deg, 16 samples | 1.82 worst | | | ilfd | met |
| `duty` | at most 2 % | 0.17 | 0.60 | 0.96 | ilfd | met |
| `duty_mismatch` | at most 2 %, 16 samples | 0.57 worst | | | ilfd | met |
| `lock_time` | at most 40 us | 35.2 | 34.4 | 34.4 | model | met |
| `bandwidth` | 1 to 3 MHz | 1.72 | 1.85 | 1.81 | model | met |
| `phase_margin` | at least 50 deg | 51.2 | 51.3 | 52.2 | model | met, with 1.2 to 2.2 degrees to spare |
| `lock_typical` | at most 50 ps | 23.8 | | | loop | met |
| `lock_corners` | at most 50 ps | 23.8 | 0.9 | 24.8 | loop | met |
| `model_agreement` | at most 20 % | 5.9 | 5.8 | 5.8 | loop | met |
| `power` | at most 36 mW | 14.01 | (12.37) | (15.67) | loop | met (the row is at tt) |
| `logic_bench`, `logic_cases` | 0 failures, at least 6 cases | 0 of 24 | | | logic | met (RTL around the model) |
| `logic_setup`, `logic_hold`, `logic_route` | | | | | flow | not built |
| `vco_start` (project) | at most 1.4 us | 0.233 | 0.240 | 0.249 | vco | met |
| `trim_direction` (project) | at least 1 MHz | 30.6 | 24.5 | 36.5 | ilfd | met |
| `trim_reach` (project) | codes 1 to 14 | 10 | 12 | 7 | ilfd | met |
| `trim_reach_mismatch` (project) | codes 1 to 14, 16 samples | 6 to 12 | | | ilfd | met |
| `phase_window_delay` (project) | 0.7 to 1.4 ns | 1.009 | 1.261 | 0.796 | window | met |
| `phase_window_skew` (project) | -50 to 50 ps, 16 samples | -21.6 worst | | | window | met |

Other figures that the same benches print:

| figure | tt | ss | ff | note |
|---|---|---|---|---|
| VCO gain at the lock point, MHz/V | 74.4 | 82.6 | 76.8 | plan 80 +-20 % |
| lock band and `vctrl` for 1.44 GHz | 2, 0.754 V | 1, 0.999 V | 4, 0.801 V | inside 0.6 to 1.2 V |
| varactor capacitance on `vctrl`, pF | 2.92 | 2.30 | 2.83 | inversion-mode slices; the model's C2 adds the 0.3 pF MIM and the pump |
| offset pickup 20 to 60 ns after a `vctrl` step, % | 0.95 | 0.83 | 0.67 | under 2 |
| pushing, MHz/V | -6.9 | -16.8 | -7.1 | plan under 15; ss is over |
| ILFD lock range, input GHz | below 0.4 to 3.20 | below 0.4 to 2.64 | below 0.4 to 3.66 | at least 0.84 to 2.04 |
| ring free-running, codes 0 and 15, MHz | 348, 967 | 290, 829 | 426, 1135 | a higher code is faster |
| Icp R relative to nominal (model) | 1.027 | 1.024 | 1.019 | within +-10 % |
| supply DJ, VCO term and edge term, ps pp (model) | 2.68, 1.56 | 5.76, 2.00 | 1.96, 1.33 | 18 mV pp at 10 MHz on VDD |
| pump UP and DN current at lock, uA | 501, 510 | 439, 440 | 589, 601 | pump bench |
| loop `ngspice_minutes` | 7.8 | 7.4 | 8.5 | under 30, so the loop runs whole on transistors |
| loop `lock_drift_ps` | 1.55 | 2.71 | 0.39 | at most 5 |
| loop outputs over the judged window: quadrature error, deg, and duty error, % | 0.09, 0.14 | 0.11, 0.55 | 0.08, 0.97 | |

The transistor loop starts from its preset codes with `vctrl` at the pump's 0.89 V preset and a 1 ns reference
phase step, in one ngspice run: the reference and `loop_en` are drawn at the first feedback edge after a 360 ns
start. The PFD is held in reset until `loop_en` rises. The loop is judged over the last 10 reference cycles of the
2.2 us after `loop_en`, once the mean phase error moves less than 5 ps from one 10-cycle window to the next.
The loop bench then fits the model at the same corner, starts it in the same state, and compares the phase error
cycle by cycle (`model_phase.txt` in the run folder). The fit reads the VCO with `vctrl` on the pump and filter, as
in the loop, because the varactors leave a ripple at twice the VCO frequency there that raises the VCO 2 to 4 MHz
(`doc/design_notes/model-loop-agreement.md`).

The jitter estimate at tt is 0.91 ps rms: the pump 0.83, the VCO 0.35, the filter resistor 0.11 and the assumed
reference 0.10 (`doc/plots/phase_noise.png`, `doc/design_notes/noise-estimate.md`). It is an estimate from
`.noise` at the cycle's bias points and the impulse sensitivity function of 20 charge kicks, because ngspice has no
periodic noise analysis.

The plots in `doc/plots/` (tuning curves, lock transient, phase noise by source) are drawn by
`doc/plots/make_plots.py` from the tt folders of the same sign-off run. Design notes in `doc/design_notes/` record
each failure met on the way, and `doc/design_review.rst` holds the review table.

## Running it

The project needs these tools on PATH: `ngspice` (45), `xschem`, Icarus Verilog (`iverilog`), the SKY130 PDK under
`$PDK_ROOT`, Python 3 with pip (cocotb and the rest are installed from `requirements.txt`), and `signoff`, the sign-off
command of these machines. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, and runs the main job: the whole transistor PLL at the typical corner, from preset codes with a 1 ns reference phase step |
| `make check` | the tests that CI runs (`.ci/run` calls it): measurement tests, then `signoff run signoff/sampling_clock.toml` at every corner, its wall time and CPU time, then the pending list |

Other targets: `make netlists`, `make test`, `make logic` (the logic bench alone), `make swaps` (the loop with the blocks swapped from behavioural to
transistors one at a time), `make plots`.

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | one leaf schematic a block, with the reason for each size beside the device |
| `spice/` | hand-written levels above the leaves (`sampling_clock`, `tspc_div16`, `phase_window`), the coil's pi model, behavioural stand-ins for loop bring-up |
| `benches/` | sign-off decks (`vco.sp`, `ilfd.sp` with its post script, `window.sp`), block design decks in `benches/blocks/` |
| `rtl/` | `pll_ctrl.sv`, the calibrating controller (rules and registers in `doc/pll_ctrl.rst`) |
| `sampling_clock/` | product Python: waveform measurements, the loop, model, pump and logic benches, the model's block fits, the noise and supply runs, the swap runs |
| `signoff/` | the sign-off configuration, the locked limits (a copy, never edited), the pending list |
| `tests/` | measurement and model tests, the cocotb bench in `tests/logic/`, test inputs in `tests/cases/` (the model's fitted parameters there are generated by `python3 -m sampling_clock.model --params-out`), planted faults in `tests/faults/` |
| `doc/` | review table, design notes, the logic's rules, plots and their generator |
