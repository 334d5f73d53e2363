# Logic: a stopped VCO is seen only after the ring drifts out

In the first full bench run the case `vco_stops_after_lock` failed. The plant stopped the VCO 4 us after lock, and
`locked` was still high 10 us later (first full run of `python3 -m sampling_clock.logic`, RTL with the model's
placeholder parameters).

With the VCO off, the ILFD free-runs at the trimmed ring frequency. The placeholder ring runs at exactly 720 MHz at
trim 8, and the bench's reference period is 22.222 ns, so `fb` is only 10 ppm slow. Its edges drift 0.22 ps a cycle
and stay inside the 1 ns window for about 4500 cycles. Neither loss rule can fire before then, because the slip is
zero and the edges are inside the window.

- Design: no change. A trimmed ring is off 720 MHz by up to a trim step (3.8 % in the fitted tt parameters), and
  leaves the window within a few cycles. With the fitted tt parameters the ring
  is 0.5 % fast at trim 8 and `locked` falls 3.1 us after the VCO stops. A ring within a few ppm of the target
  cannot be told from lock by phase alone, and the output frequency is then right within those few ppm.
- Bench: the case waits for the loss for the drift time plus 160 cycles, taken from the ring's offset, then
  requires `cal_fail` from the rerun and at most 132 cycles of `locked` with the edges outside the window. With the
  placeholder ring `locked` fell after 102.9 us against a bound of 103.6 us. The bench now reads the fitted
  parameters of each corner. The case `vco_stops_ring_1pct_fast`
  runs every ring code 1 % faster, so that the search settles on another code.
