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

Every figure below comes from one run of `.ci/run` on a clean clone of dd1ebb4 on 2026-12-22, with `../shared`
read-only beside it, an empty `HOME` and `CI=true`: `signoff run signoff/sampling_clock.toml` and `signoff run
signoff/ilfd.toml`, both `SIGNOFF PASS` (28 of 28 rows and 3 of 3 faults, and 6 of 6 checks with the `injection_width`
fault caught), 430 tests. The ILFD is simulated from the extraction of its layout (Magic, capacitance only) and every
other block from its schematic. Rows marked "model" come from the edge-by-edge model (`sampling_clock/model.py`)
fitted to transistor block runs at the same corner, and the jitter is an estimate. Corners: tt (1.8 V, 27 C), ss
(1.71 V, 85 C, resistors and capacitors high), ff (1.89 V, -40 C, low). Figures not met, and the misses found at the
crossings (`doc/crossings.rst`), are listed with their reasons in `signoff/pending`. The datasheet
(`doc/datasheet.rst`) gives the same rows with their sources.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| `vco_low` | at most 1.41 GHz | 1.273 | 1.216 | 1.334 | vco | met |
| `vco_high` | at least 1.47 GHz | 1.557 | 1.499 | 1.618 | vco | met |
| `vco_overlap` | at least 0 MHz | 27.6 | 22.0 | 33.7 | vco | met |
| `jitter` | at most 1.5 ps rms | 0.87 (estimate) | | | model | met |
| `spur` | at most -40 dBc | -71.9 | -69.7 | -71.2 | pump | met (balanced on C1, worst of four tank phases at tt) |
| `supply_dj` | at most 10 ps pp | 4.67 | 8.54 | 3.50 | model | met (before the output-chain resize: 4.71, 8.58, 3.54 in the run of 3aff80a) |
| `quadrature_corners` | at most 3 deg | 0.075 | 0.119 | 0.023 | ilfd | met |
| `quadrature` | at most 3 deg, 16 samples at tt and ss | 2.04 worst | 2.43 worst | | ilfd | met; the aim of 2.0 at tt is missed by 0.04 (`outbuf_quadrature_tt` in `signoff/pending`) |
| `duty` | at most 2 % | 0.31 | 0.48 | 0.52 | ilfd | met |
| `duty_mismatch` | at most 2 %, 16 samples at tt and ss | 0.81 worst | 1.19 worst | | ilfd | met |
| `lock_time` | at most 40 us | 35.9 | 38.1 | 35.6 | model | met, **thin at ss: 1.9 us (under a tenth of the limit) to spare** |
| `bandwidth` | 1 to 3 MHz | 1.19 | 1.13 | 1.14 | model | met (each segment of the lock range with its own varactor capacitance) |
| `phase_margin` | at least 50 deg | 56.2 | 57.2 | 53.9 | model | met (worst gain of the lock range, varactor lag and capacitance included) |
| `lock_typical` | at most 50 ps | 21.3 | | | loop | met |
| `lock_corners` | at most 50 ps | 21.3 | 17.0 | 18.5 | loop | met |
| `model_agreement` | at most 20 % | 6.0 | 11.9 | 5.7 | loop | met |
| `power` | at most 36 mW | 15.13 | (13.32) | (16.95) | loop | met (the row is at tt; 14.79 before the output-chain resize, run of 3aff80a) |
| `logic_bench`, `logic_cases` | 0 failures, at least 6 cases | 0 of 32 | | | logic | met (RTL around the model) |
| `logic_setup`, `logic_hold`, `logic_route` | at least 0 ns, at least 0 ns, no violation | 1.264 ns, 0.161 ns, 0 | | | flow | met (stock OpenROAD flow on sky130hd, slow and fast corners in one run with a 5 % derate) |
| `ilfd_drawn_quadrature` (`signoff/ilfd.toml`) | at most 3 deg | 0.086 | 0.084 | 0.110 | ilfd_core | met (extracted ILFD alone) |
| `ilfd_drawn_lock` (`signoff/ilfd.toml`, project) | locked (1) | 1 | 1 | 1 | ilfd_core | met (extracted ILFD alone; from `signoff sim`, not yet in a clean-clone run) |
| `vco_start` (project) | at most 1.4 us | 0.243 | 0.243 | 0.249 | vco | met |
| `trim_direction` (project) | at least 1 MHz | 30.6 | 22.6 | 40.5 | ilfd | met |
| `trim_reach` (project) | codes 1 to 14 | 7 | 11 | 3 | ilfd | met |
| `trim_reach_mismatch` (project) | codes 1 to 14, 16 samples | 6 to 9 | | | ilfd | met |
| `phase_window_delay` (project) | 0.7 to 1.4 ns | 1.009 | 1.261 | 0.796 | window | met |
| `phase_window_skew` (project) | -50 to 50 ps, 16 samples | -21.6 worst | | | window | met |

The loop bench also reads the reference spur from its own locked `vctrl` over the judged window: -86.7 / -74.2 /
-86.8 dBc at 1.44 GHz and 6 dB lower at the outputs (tt / ss / ff). By hand, 35 ps of static offset landing as one
impulse a cycle gives -56 dBc at 1.44 GHz, and -75 to -77 dBc if the overlap charge cancels it 0.3 to 0.4 ns later.

Risks: `lock_time` at ss keeps 1.9 us of its 40 (model), under a tenth of the limit. `quadrature` at ss keeps 0.57
degrees of 3, judged on 16 samples for a part made by the million. The pump dummy still misses its 20 mV on 20 ns
pulses (`cp_dummy_tracking`).

The cost of this run, and each bench's share, are under "Sign-off cost" below. The "Other figures" table that
follows is from the clean-clone run of 3aff80a, before the output-chain resize and the pump and model changes, and
is not yet redrawn from the run of dd1ebb4.

Other figures that the same benches print:

| figure | tt | ss | ff | note |
|---|---|---|---|---|
| VCO gain at the lock point, MHz/V (vco bench, held `vctrl`) | 83.7 | 72.8 | 85.9 | plan 80 +-20 % |
| lock band and `vctrl` for 1.44 GHz | 2, 0.857 V | 1, 1.105 V | 4, 0.899 V | inside 0.6 to 1.2 V |
| varactor capacitance on `vctrl`, pF | 2.71 | 2.07 | 2.60 | inversion-mode slices; the model's C2 adds the 0.3 pF MIM and the pump |
| varactor lag pole and zero, MHz (model fit) | 6.00, 6.92 | 4.24, 4.67 | 7.82, 9.18 | gate networks of the slices |
| margin and bandwidth at the lock point's own gain (model) | 56.2 deg, 1.46 MHz | 59.7 deg, 1.32 MHz | 55.4 deg, 1.53 MHz | printed beside the judged figures |
| bandwidth at the lowest and highest gain of the lock range, MHz (model) | 1.21, 1.54 | 1.16, 1.47 | 1.17, 1.59 | |
| lock range in `vctrl`, V (model) | 0.68 to 1.10 | 0.66 to 1.14 | 0.70 to 1.06 | half a band step either side at the preset |
| offset pickup 20 to 60 ns after a `vctrl` step, % | 0.87 | 0.73 | 0.61 | under 2 |
| pushing, MHz/V | -7.3 | -18.0 | -7.8 | plan under 15 |
| ILFD lock range, input GHz | below 0.4 to 2.409 | below 0.4 to 2.040 | below 0.4 to 2.777 | at least 0.84 to 2.04; the high search tries 2.04 first |
| ring free-running, codes 0 and 15, MHz | 409, 1014 | 325, 819 | 518, 1258 | a higher code is faster |
| Icp R relative to nominal (model) | 1.020 | 1.008 | 1.017 | within +-10 % of 500 uA and 7.5 kohm |
| supply DJ, VCO term and edge term, ps pp (model) | 3.03, 1.67 | 6.43, 2.15 | 2.11, 1.43 | 18 mV pp at 10 MHz on VDD |
| pump UP and DN current at lock, uA (pump bench) | 512, 510 | 440, 438 | 602, 601 | |
| pump bench static offset, ps, and `vctrl` drift, uV a cycle | 35.6, -3.07 | 36.0, -2.12 | 37.4, 7.15 | the bench fails at 10 uV a cycle or more |
| loop `ngspice_minutes` | 52.0 | 48.8 | 52.5 | under 30 is the single-run form; see below |
| loop `lock_drift_ps` | 0.00 | 2.04 | 0.02 | at most 5 |
| loop outputs over the judged window: quadrature error, deg, and duty error, % | 0.13, 0.34 | 0.26, 0.86 | 0.10, 0.85 | |

The transistor loop starts from its preset codes with `vctrl` at the pump's preset and a 1 ns reference phase
step, in one ngspice run: the reference and `loop_en` are drawn at the first feedback edge after a 360 ns start.
The PFD is held in reset until `loop_en` rises. The loop is judged over the last 10 reference cycles of the 2.8 us
after `loop_en`, once the mean phase error moves less than 5 ps from one 10-cycle window to the next. The loop
bench then fits the model at the same corner, with the varactor lag, starts it in the same state, and compares the
phase error cycle by cycle (`model_phase.txt` in the run folder).

The model judges `phase_margin` and `bandwidth` over the whole lock range that calibration can leave, not at one
lock point, and `lock_time` at the worst of 8 starting phases of `loop_en` over a feedback period
(`doc/design_notes/model-lock-range.md`). It carries the pole and zero that the varactor slices' gate networks put
into the tuning response (`doc/design_notes/model-varactor-lag.md`). To hold the margin with both, the filter is
R 7.5 kohm and C1 61.2 pF, R C1 being kept at 0.46 us (`doc/design_notes/lpf-margin-with-lag.md`).

The jitter estimate at tt is 0.87 ps rms: the pump 0.74, the VCO 0.43, the filter resistor 0.11 and
the assumed reference 0.09 (by source from `python3 -m sampling_clock.noise_table`, `doc/datasheet_noise.rst`) (`doc/plots/phase_noise.png`, `doc/design_notes/noise-estimate.md`). It is an estimate from `.noise` at the cycle's bias points and the impulse
sensitivity function of 20 charge kicks, because ngspice has no periodic noise analysis.

## The drawn ILFD

The ILFD is the one block that is drawn, because its matching sets the quadrature (`layout/ilfd.tcl`,
`doc/design_notes/ilfd-layout.md`, `doc/plots/ilfd_layout.png`). One slice, holding one output's head, ring and
latch inverters, tail, coupling MIMs and bias resistors, is drawn once and placed four times, mirrored, in the order
q0, q90, q270, q180, with a dummy column at each end. The VCO buses run between the two rows of MIMs, and every MIM
reaches its bus on an equal stub. Every row of the slice has an even finger count, so the mirrored slices match
in source and drain (`doc/design_notes/ilfd-even-fingers.md`). In the run above, `signoff/ilfd.toml` read an area
of 5178 um2, with DRC and LVS clean. On the extraction, the worst quadrature error over the 16 samples is 2.04
degrees at tt and 2.43 at ss against 3, and the worst duty error 0.81 % and 1.19 % against 2, from the `ilfd`
bench (ILFD extracted, buffers schematic). The drawn
ring runs at about 0.65 of its bare schematic, so the trim ladder's range was moved up to recentre the trim
(`doc/design_notes/ilfd-dac-range.md`).

## The logic's flow

`pll_ctrl` goes through the stock OpenROAD flow on sky130hd by one script (`flow/run.py`, `flow/pll_ctrl/`), with
the reference clock at 45 MHz, `fb` at 10 ns, the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners
repaired and timed in one run with a 5 % derate. In the run above the `flow` bench read 1.264 ns of
setup slack (slow corner), 0.161 ns of hold slack (fast corner) and 0 router, antenna
and KLayout DRC violations. The synthesised and the routed netlists pass the reset tests and the cold-start case
of the logic bench in Icarus with the kit's cell models (`doc/pll_ctrl.rst`).

## Sign-off cost

The clean-clone run of dd1ebb4 took 39.1 min and 188.6 CPU-minutes together on 8 cores, as `.ci/run` printed them
(38.6 min and 187.3 CPU-minutes for `sampling_clock.toml`, 0.5 min and 1.4 for `ilfd.toml`). The yardstick
(`../shared/yardstick/run`) on the idle machine after it read 57.2, 55.8 and 50.2 s, so the cost is 225
yardsticks by the smallest. The bar for this design is 5 % over the 195 yardsticks of the clean-clone run of
70816a2, plus about 18 for the 16 mismatch samples at ss that the `quadrature` and `duty_mismatch` rows now take,
about 223 in all. The run is about 1 % over it, inside the yardstick's own spread but not under the bar
(`signoff_cost` in `signoff/pending`). The bar of 120 yardsticks for the whole sign-off is not yet worked on.

Each bench's share of that run, as the time span of its run folders in minutes. Each ngspice run is
single-threaded, so this is close to its CPU time, except for the flow, which runs on two threads. Yardsticks are
minutes times 60 over 50.2 s.

| bench | tt | ss | ff | samples | total, min | yardsticks |
|---|---|---|---|---|---|---|
| loop | 17.2 | 17.5 | 18.6 | | 53.3 | 63.7 |
| vco | 11.6 | 11.3 | 12.4 | | 35.3 | 42.2 |
| ilfd | 3.3 | 3.3 | 3.9 | 16 x 0.87 at tt, 16 x 0.77 at ss | 36.8 | 44.0 |
| model | 6.0 | 4.2 | 4.9 | | 15.1 | 18.0 |
| pump | 5.0 | 5.0 | 4.9 | | 14.9 | 17.8 |
| flow (wall, two threads) | 6.5 | | | | 6.5 | 7.8 (wall) |
| window | 0.1 | 0.1 | 0.1 | 16 x 0.1 at tt | 1.9 | 2.3 |
| logic | 1.1 | | | | 1.1 | 1.3 |
| ilfd_core | 0.4 | 0.4 | 0.4 | | 1.2 | 1.4 |
| fault `filter_resistor` (model bench at three corners) | | | | | 13.7 | 16.4 |
| fault `ilfd_stage_swap` (ilfd bench at three corners) | | | | | 5.6 | 6.7 |
| fault `band_search` | | | | | 0.7 | 0.8 |

The longest single run is the loop at ff, 18.6 minutes or 22 yardsticks.

## Running it

The project needs these tools on PATH: `ngspice` (45), `xschem`, Magic (8.3), Icarus Verilog (`iverilog`), OpenROAD,
Yosys and KLayout with OpenROAD-flow-scripts in `$FLOW_HOME` (for the logic's flow), the SKY130 PDK under
`$PDK_ROOT`, Python 3 with pip (cocotb and the rest are installed from `requirements.txt`), and `signoff`, the sign-off
command of these machines. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, draws and extracts the ILFD, and runs the main job: the whole transistor PLL at the typical corner with the drawn ILFD's extraction, from preset codes with a 1 ns reference phase step, printing the simulated time every minute (about 35 minutes here) |
| `make check` | the tests that CI runs (`.ci/run` calls it): measurement tests, then `signoff run` of `signoff/sampling_clock.toml` (every block, at every corner) and of `signoff/ilfd.toml` (the drawn ILFD: DRC, LVS, extraction and its own bench), the wall and CPU time of each and of both together, then the pending list |

Other targets: `make netlists`, `make layout` (the ILFD's layout, `build/layout/ilfd.mag`), `make test`, `make logic` (the logic bench alone), `make flow` (the logic through the stock OpenROAD flow, `doc/pll_ctrl.rst`), `make power` (supply power of each block in the locked loop at tt), `make crossings` (each block's shortest bench at the crossings, recorded in `doc/crossings.rst`; not part of CI), `make swaps` (the loop with the blocks swapped from behavioural to
transistors one at a time), `make plots`.

## Layout of the sources

| folder | contents |
|---|---|
| `xschem/` | one leaf schematic a block, with the reason for each size beside the device |
| `layout/` | `ilfd.tcl`, the Magic script that draws the ILFD (`doc/design_notes/ilfd-layout.md`) |
| `spice/` | hand-written levels above the leaves (`sampling_clock`, `tspc_div16`, `phase_window`), the coil's pi model, behavioural stand-ins for loop bring-up |
| `benches/` | sign-off decks (`vco.sp`, `ilfd.sp` with its post script, `window.sp`, and `ilfd_core.sp` for the drawn ILFD alone), block design decks in `benches/blocks/` |
| `rtl/` | `pll_ctrl.sv`, the calibrating controller (rules and registers in `doc/pll_ctrl.rst`) |
| `flow/` | the logic's design configuration and constraints for the stock OpenROAD flow on sky130hd, and `run.py`, the `flow` bench |
| `sampling_clock/` | product Python: the model's equations (`model.py`), one ngspice runner (`ngspice.py`), waveform measurements, the loop, model, pump and logic benches, the model's block fits, the noise, supply, power and crossing runs, the swap runs |
| `signoff/` | the sign-off configurations (`sampling_clock.toml` for every block, `ilfd.toml` for the drawn ILFD), the locked limits (copies, never edited), the pending list |
| `tests/` | measurement and model tests, the cocotb bench in `tests/logic/`, test inputs in `tests/cases/` (the model's fitted parameters there were generated by the model bench's `--params-out`, now `python3 -m sampling_clock.model_bench --params-out`), planted faults in `tests/faults/` |
| `doc/` | the datasheet (`datasheet.rst`, its tables generated by `datasheet_tables.py` from the sign-off reports), review table, design notes, the logic's rules and flow, the crossing record, plots and their generators |
