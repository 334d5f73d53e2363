# model: the fit's ring run was too short for the new trim ladder

After the trim references were resized, the slowest trim code runs the ring at 348 MHz at tt (it was 513 MHz). The model's fit measured the free-running ring over five cycles in a 16 ns run that started saving at 5 ns, which holds fewer than four cycles at that frequency. `signoff sim signoff/sampling_clock.toml model --corner tt,ss,ff` (run folder `model3`) stopped at tt and ss with `measure tb when(WHEN): out of interval` on code 0.

At ff the same deck reached its operating point only by source stepping, after gmin stepping failed with the VCO off and `vco_n` held by capacitors alone. The block runs treated the warnings on the way as a failed simulation.

- The fit's ring runs are now 30 ns long, which holds five cycles of a ring well below 300 MHz.
- Warnings from gmin stepping no longer fail a block run. An operating point that is never found still ends the run with an error, and that still fails it.
