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

RESULTS_TABLE

## Running it

The project needs these tools on PATH: `ngspice` (45), `xschem`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with
pip, and `signoff`, the sign-off command of these machines. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, and runs the main job: the whole transistor PLL at the typical corner, from preset codes with a 1 ns reference phase step |
| `make check` | the tests that CI runs (`.ci/run` calls it): measurement tests, then `signoff run signoff/sampling_clock.toml` at every corner, then the pending list |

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
