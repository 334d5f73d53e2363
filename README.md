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

Every figure below comes from one run of `.ci/run` on a clean clone of e0e1c05 on 2026-12-22, with `../shared`
read-only beside it, an empty `HOME` and `CI=true`: `signoff run signoff/sampling_clock.toml` and `signoff run
signoff/ilfd.toml`, both `SIGNOFF PASS` (30 of 30 rows and 2 of 2 faults, and 6 of 6 checks with 3 of 3 rows and the
`injection_width` and `ilfd_stage_swap` faults caught), 489 tests. A second clean-clone run, of c3f214b (a refactor of
the loop bench's spur fit and of two tests, checked to give the same figures), printed every row's figures the same
to the last digit (`spec/values.csv` of both runs compared). The ILFD is simulated from the extraction of its layout (Magic, capacitance only) and every
other block from its schematic. Rows marked "model" come from the edge-by-edge model (`sampling_clock/model.py`)
fitted to transistor block runs at the same corner, and the jitter is an estimate. Corners: tt (1.8 V, 27 C), ss
(1.71 V, 85 C, resistors and capacitors high), ff (1.89 V, -40 C, low). Figures not met, and the misses found at the
crossings (`doc/crossings.rst`; those runs were made on the circuits of 33c647d and have not been repeated on the
present ones), are listed with their reasons in `signoff/pending`. The datasheet
(`doc/datasheet.rst`) gives the same rows with their sources.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| `vco_low` | at most 1.41 GHz | 1.273 | 1.216 | 1.334 | vco, `vctrl` 0.4 to 1.4 V | met |
| `vco_high` | at least 1.47 GHz | 1.557 | 1.499 | 1.618 | vco, `vctrl` 0.4 to 1.4 V | met |
| `vco_overlap` | at least 0 MHz | 27.6 | 22.0 | 33.7 | vco, `vctrl` 0.4 to 1.4 V | met (read over a wider span than 0.6 to 1.2 V, where the overlap is smaller and was not read) |
| `jitter` | at most 1.5 ps rms | 0.87 (estimate) | | | model | met |
| `spur` | at most -40 dBc | -71.8 | -69.7 | -71.1 | pump | met (balanced on C1, worst of four tank phases at tt) |
| `supply_dj` | at most 10 ps pp | 4.67 | 8.54 | 3.50 | model | met |
| `quadrature_corners` | at most 3 deg | 0.073 | 0.127 | 0.023 | ilfd | met |
| `quadrature` | at most 3 deg, 16 samples at tt and ss | 2.03 worst | 2.43 worst | | ilfd | met; the aim of 2.0 at tt is missed by 0.03 (`outbuf_quadrature_tt` in `signoff/pending`) |
| `duty` | at most 2 % | 0.32 | 0.48 | 0.52 | ilfd | met |
| `duty_mismatch` | at most 2 %, 16 samples at tt and ss | 0.81 worst | 1.20 worst | | ilfd | met |
| `lock_time` | at most 40 us | 35.9 | 38.1 | 35.6 | model | met, **thin at ss: 1.9 us (under a tenth of the limit) to spare** |
| `bandwidth` | 1 to 3 MHz | 1.19 | 1.13 | 1.14 | model | met (each segment of the lock range with its own varactor capacitance) |
| `phase_margin` | at least 50 deg | 56.2 | 57.2 | 53.9 | model | met (worst gain of the lock range, varactor lag and capacitance included) |
| `lock_typical` | at most 50 ps | 21.3 | | | loop | met |
| `lock_corners` | at most 50 ps | 21.3 | 20.8 | 18.2 | loop | met |
| `model_agreement` | at most 20 % | 4.9 | 6.1 | 4.7 | loop | met (the model starts from the same held `vctrl` as the transistor run) |
| `power` | at most 36 mW | 15.13 | (13.32) | (16.95) | loop | met (the row is at tt) |
| `logic_bench`, `logic_cases` | 0 failures, at least 6 cases | 0 of 32 | | | logic | met (RTL around the model) |
| `logic_setup`, `logic_hold`, `logic_route` | at least 0 ns, at least 0 ns, no violation | 1.264 ns, 0.161 ns, 0 | | | flow | met (stock OpenROAD flow on sky130hd, slow and fast corners in one run with a 5 % derate) |
| `ilfd_drawn_quadrature` (`signoff/ilfd.toml`) | at most 3 deg | 0.086 | 0.084 | 0.110 | ilfd_core | met (extracted ILFD alone) |
| `ilfd_drawn_lock` (`signoff/ilfd.toml`, project) | locked (1) | 1 | 1 | 1 | ilfd_core | met (extracted ILFD alone) |
| `vco_start` (project) | at most 1.4 us | 0.243 | 0.243 | 0.249 | vco | met |
| `filter_zero` (project) | 230 to 530 kHz | 346.6 | 267.9 | 463.0 | lpf | met (filter alone; the `filter_resistor` fault is judged here) |
| `filter_pole` (project) | 45 to 105 MHz | 67.5 | 52.1 | 90.3 | lpf | met (filter alone, with its own MIM only) |
| `trim_direction` (project) | at least 1 MHz | 30.6 | 22.6 | 40.5 | ilfd | met |
| `trim_reach` (project) | codes 1 to 14 | 7 | 11 | 3 | ilfd | met |
| `trim_reach_mismatch` (project) | codes 1 to 14, 16 samples | 6 to 9 | | | ilfd | met |
| `phase_window_delay` (project) | 0.7 to 1.4 ns | 1.009 | 1.261 | 0.796 | window | met |
| `phase_window_skew` (project) | -50 to 50 ps, 16 samples | -21.6 worst | | | window | met |

The loop bench also reads the reference spur from its own locked `vctrl` over the judged window: -86.6 / -77.7 /
-89.5 dBc at 1.44 GHz and 6 dB lower at the outputs (tt / ss / ff). Only the tt figure has settled: its 45 MHz
phasor moved 8.3 % over the last window, against 21.5 % at ss and 19.1 % at ff, where the run reached its
2.8 us end unsettled at ss, and at ff the in-run check passed on one window while the table reads a 19.1 % move (`loop_locked_spur` in `signoff/pending`,
`doc/design_notes/loop-settled-end.md`). The -74.2 dBc that the fixed-length bench printed at ss in the run of dd1ebb4
had not settled either. By hand, 35 ps of static offset landing as one
impulse a cycle gives -56 dBc at 1.44 GHz, and -75 to -77 dBc if the overlap charge cancels it 0.3 to 0.4 ns later.

Risks: `lock_time` at ss keeps 1.9 us of its 40 (model), under a tenth of the limit. `quadrature` at ss keeps 0.57
degrees of 3, judged on 16 samples for a part made by the million. The pump dummy still misses its 20 mV on 20 ns
pulses (`cp_dummy_tracking`). The tuning range's edges keep less than a tenth of their limits: `vco_high` reads
1.499 GHz at ss against at least 1.47 (29 MHz, 2 % of the limit) and `vco_low` 1.334 GHz at ff against at most 1.41
(76 MHz, 5 %), on the schematic VCO with `vctrl` at 1.4 and 0.4 V, beyond 0.6 to 1.2 V.

The cost of this run, and each bench's share, are under "Sign-off cost" below. Other figures that the same benches
print, from the same run:

| figure | tt | ss | ff | note |
|---|---|---|---|---|
| VCO gain at the lock point, MHz/V (vco bench, held `vctrl`) | 83.6 | 72.5 | 85.9 | plan 80 +-20 % |
| lock band and `vctrl` for 1.44 GHz | 2, 0.858 V | 1, 1.106 V | 4, 0.901 V | the band of this run, inside 0.6 to 1.2 V; at ss the search can also end on band 0 (below) |
| varactor capacitance on `vctrl`, pF | 2.68 | 2.06 | 2.58 | inversion-mode slices; the model's C2 adds the 0.3 pF MIM and the pump |
| varactor lag pole and zero, MHz (model fit) | 5.93, 6.84 | 4.29, 4.73 | 7.82, 9.17 | gate networks of the slices |
| margin and bandwidth at the lock point's own gain (model) | 56.2 deg, 1.47 MHz | 59.7 deg, 1.32 MHz | 55.4 deg, 1.53 MHz | printed beside the judged figures |
| bandwidth at the lowest and highest gain of the lock range, MHz (model) | 1.19, 1.56 | 1.13, 1.46 | 1.14, 1.60 | |
| lock range in `vctrl`, V (model) | 0.68 to 1.10 | 0.66 to 1.14 | 0.70 to 1.06 | the range of the band nearer the target, half a band step either side at the preset; at ss the search can also end on band 0, below this range (paragraph below) |
| offset pickup after a `vctrl` step, % | 0.86 | 0.71 | 0.60 | under 2; the offsets' drift fitted out (`doc/design_notes/vco-lock-run-pause.md`) |
| pushing, MHz/V | -7.4 | -18.0 | -7.9 | plan under 15 |
| ILFD lock range, input GHz | below 0.4 to 2.409 | below 0.4 to 2.040 | below 0.4 to 2.704 | at least 0.84 to 2.04; the high search tries 2.04 first |
| ring free-running, codes 0 and 15, MHz | 447, 1012 | 355, 814 | 568, 1263 | a higher code is faster |
| Icp R relative to nominal (model) | 1.020 | 1.008 | 1.017 | within +-10 % of 500 uA and 7.5 kohm |
| supply DJ, VCO term and edge term, ps pp (model) | 3.04, 1.63 | 6.43, 2.10 | 2.12, 1.39 | 18 mV pp at 10 MHz on VDD |
| pump UP and DN current at lock, uA (pump bench) | 512, 510 | 440, 438 | 602, 601 | |
| pump bench static offset, ps, and C1 drift, uV a cycle | 33.8, 3.0 | 35.9, 5.4 | 38.7, 6.4 | the bench fails at 10 uV a cycle of C1 drift or more |
| loop ngspice CPU-minutes, and time from `loop_en` to the end of the run, us | 14.4, 2.50 | 14.7, 2.79 | 12.9, 2.01 | the run ends at its first settled check, 2.8 us at most |
| loop `lock_drift_ps` | 0.13 | 0.70 | 0.03 | at most 5 |
| loop outputs over the judged window: quadrature error, deg, and duty error, % | 0.12, 0.30 | 0.22, 0.44 | 0.13, 0.51 | |

The transistor loop starts from its preset codes with a 1 ns reference phase step, in one ngspice run. While
`loop_en` is low, the testbench holds `vpreset` and C1 through 100 ohm near the corner's own lock point: the VCO
starts with the hold at 0.9 V, the free-running feedback period after 270 ns gives its frequency error, and at 360 ns
the hold moves once by that error over 80 MHz/V. The reference and `loop_en` are drawn at the first feedback edge
after 430 ns, and the holds let go as `loop_en` rises (`doc/design_notes/loop-held-start.md`). The transistor run
therefore no longer shows acquisition from the pump's preset, which the model judges in `lock_time`. From the 50th
reference cycle the run checks itself once a cycle and ends at the first check where the mean phase error moves
less than 5 ps from one 10-cycle window to the next and the 45 MHz phasor of `vctrl` less than 10 %, or 2.8 us
after `loop_en` at the latest (`doc/design_notes/loop-settled-end.md`). The loop is judged over the last 10
reference cycles. The loop bench then fits the model at the same corner, with the varactor lag, starts it from the
same held `vctrl`, and compares the phase error cycle by cycle (`model_phase.txt` in the run folder).

The model judges `phase_margin` and `bandwidth` over the lock range of the band nearer the target, not at one lock
point, and `lock_time` at the worst of 8 starting phases of `loop_en` over a feedback period
(`doc/design_notes/model-lock-range.md`). The band choice compares whole counts of `fb` (11.25 MHz at the VCO), so
where two bands lie within a count of the same distance from the target either can be chosen: at ss the search can
also end on band 0, which locks below that range, where `phase_margin` and `bandwidth` are not judged
(`band_choice_one_count` in `signoff/pending`). It carries the pole and zero that the varactor slices' gate networks
put into the tuning response (`doc/design_notes/model-varactor-lag.md`). To hold the margin with both, the filter is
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

The last clean-clone run, of c3f214b, took 28.9 min and 152.4 CPU-minutes together on 8 cores, as `.ci/run`
printed them (27.5 min and 148.4 CPU-minutes for `sampling_clock.toml`, 1.5 min and 4.0 for `ilfd.toml`). The
yardstick (`../shared/yardstick/run`) read 57.3, 57.8 and 56.2 s in three runs right after it on the idle machine,
so the cost is **163 yardsticks** by the smallest. The run of e0e1c05 before it cost 161 (150.9 CPU-minutes, 56.4 s),
and the clean-clone run of dd1ebb4 225. The bar of 120 for the whole sign-off, and of 12 for any one bench run, is
not met: the loop bench takes 16 to 18 yardsticks a corner (`signoff_cost` in `signoff/pending`,
`doc/design_notes/signoff-cost.md`).

Each bench's share of the run of c3f214b, as the time span of its run folders in minutes. Each ngspice run is
single-threaded, so this is close to its CPU time, except for the flow, which runs on two threads. Yardsticks are
minutes times 60 over 56.2 s. Every bench shares the 8 cores with seven others, so each reads about 20 % more CPU
time here than alone on an idle machine.

| bench | tt | ss | ff | samples | total, min | yardsticks |
|---|---|---|---|---|---|---|
| loop | 16.2 | 16.8 | 14.9 | | 47.9 | 51.1 |
| vco | 10.1 | 9.4 | 10.2 | | 29.7 | 31.8 |
| ilfd | 3.2 | 2.9 | 3.7 | 16 x 0.73 at tt, 16 x 0.73 at ss | 33.1 | 35.3 |
| model | 5.3 | 4.1 | 4.6 | | 14.0 | 14.9 |
| pump | 4.1 | 3.6 | 4.0 | | 11.7 | 12.4 |
| flow (wall, two threads) | 6.3 | | | | 6.3 | 6.7 (wall) |
| window | 0.1 | 0.1 | 0.1 | 16 x 0.09 at tt | 1.8 | 1.9 |
| logic | 1.2 | | | | 1.2 | 1.3 |
| lpf | 0.01 | 0.01 | 0.01 | | 0.03 | 0.03 |
| ilfd_core (`signoff/ilfd.toml`) | 0.4 | 0.4 | 0.4 | | 1.2 | 1.3 |
| fault `filter_resistor` (lpf bench at three corners) | | | | | 0.02 | 0.02 |
| fault `ilfd_stage_swap` (ilfd_core bench at three corners, `signoff/ilfd.toml`) | | | | | 1.0 | 1.0 |
| fault `band_search` | | | | | 0.7 | 0.7 |
| fault `injection_width` (`signoff/ilfd.toml`, LVS) | | | | | 0.05 | 0.1 |

The longest single run is the loop at ss, 16.8 minutes or 17.9 yardsticks, and the vco bench takes 10.2 minutes
(10.9 yardsticks) at ff. Between the run of dd1ebb4 and that of e0e1c05, the two faults moved to their shortest benches saved about 18
CPU-minutes, and the vco lock run's earlier step, the ilfd deck's shorter VCO drive, and the model, pump and flow cuts
about 14 more. The loop bench read 6.7 CPU-minutes less, but its own time points fell by only about 7 % at tt
(223.5 k against 241.0 k); the rest is the lighter load of a shorter sign-off. Its held start and settled end saved
little, because the locked spur on `vctrl` takes as long to settle as the slew from the preset did
(`doc/design_notes/loop-settled-end.md`).

## Running it

The project needs these tools on PATH: `ngspice` (45), `xschem`, Magic (8.3), Icarus Verilog (`iverilog`), OpenROAD,
Yosys and KLayout with OpenROAD-flow-scripts in `$FLOW_HOME` (for the logic's flow), the SKY130 PDK under
`$PDK_ROOT`, Python 3 with pip (cocotb and the rest are installed from `requirements.txt`), and `signoff`, the sign-off
command of these machines. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, draws and extracts the ILFD, and runs the main job: the whole transistor PLL at the typical corner with the drawn ILFD's extraction, from preset codes with the filter held near its lock point and a 1 ns reference phase step, printing the simulated time every minute (about 35 minutes here) |
| `make check` | the tests that CI runs (`.ci/run` calls it): measurement tests, then `signoff run` of `signoff/sampling_clock.toml` (every block, at every corner) and of `signoff/ilfd.toml` (the drawn ILFD: DRC, LVS, extraction and its own bench), the wall and CPU time of each and of both together, then the pending list |

Other targets: `make netlists`, `make layout` (the ILFD's layout, `build/layout/ilfd.mag`), `make test`, `make logic` (the logic bench alone), `make flow` (the logic through the stock OpenROAD flow, `doc/pll_ctrl.rst`), `make power` (supply power of each block in the locked loop at tt), `make crossings` (each block's shortest bench at the crossings, recorded in `doc/crossings.rst` from runs on the circuits of 33c647d, not repeated on the present ones; not part of CI), `make swaps` (the loop with the blocks swapped from behavioural to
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
