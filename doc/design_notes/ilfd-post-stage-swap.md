# ilfd bench: the stage-swap fault gave no figure

The clean-clone sign-off run of 2026-12-21 ended `SIGNOFF FAIL` on its fault check. With the planted stage swap (`tests/faults/ilfd_stage_swap.patch`), the `ilfd` post script stopped at every corner on `clk180: the cycle from 7.5575e-08 s lasts 8.4405e-10 s against a median of 1.0588e-09 s`, so `quad_error_deg` was never printed and `quadrature_corners` had no failing figure to show.

The duty reading had just been taught to refuse any cycle more than 20 % away from the median period, which is what an extra or a missing pair of crossings makes. The faulted ring is not injection-locked in the right sequence, and its cycles wander that far. The spacing reading accepts such a record, since every output still rises once a `clk0` cycle.

The post script now prints the spacing first and then the duty. When the duty reading refuses the record, it says so and prints no duty figure, so the `duty` row fails for want of a figure while `quadrature_corners` is judged. A measurement test covers it (`test_post_gives_spacing_but_no_duty_for_an_irregular_output`).
