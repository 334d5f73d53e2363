Design review
=============

The plan was reviewed by reading, before any design work, and each fault below was shown with a concrete failing case.
The plan carries every fix. The table names the test or sign-off run that shows each fault is gone, or says "open"
with the part still to be built that will cover it. Open parts are also listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The varactor's capacitance on ``vctrl`` (about 1 pF at 80 MHz/V on a 4 nH tank) was left out of C2. The old
       filter then had 48.6 degrees of margin at nominal gain and 42.5 at +44 %, and a model built on the schematic's
       C2 would still agree with the transistors.
     - fatal
     - Filter scaled to 500 uA, 10 kohm, 45 pF, with C2 of 1.8 pF in total that includes the measured varactor. The
       model builds C2 from the measurement.
     - ``vco`` bench prints ``vctrl_cap_pf`` at every corner, and the ``model`` bench builds C2 from the filter's
       MIM, the pump's output and the varactor measured while oscillating, and judges ``phase_margin`` with it.
   * - R2
     - The ring's 400 to 800 MHz/V free-running shift, through the Adler relation, gave 12 to 26 ps pp for 18 mV of
       ripple, and a VDD-fed output chain at ss another 5.7 ps pp.
     - serious
     - ILFD, DAC, taps, TSPC and pre-drivers on ``vddc`` (native follower, at least 20 dB at 10 MHz), only the last
       inverter on VDD, lock range at least 300 MHz a side.
     - ``ilfd`` bench prints the lock range at every corner, ``benches/blocks/vddc.sp`` prints the rail's
       rejection, and the ``model`` bench prints each output's edge modulation for 18 mV pp at 10 MHz on VDD
       (``sampling_clock/supply.py``) and adds it into ``supply_dj`` at every corner.
   * - R3
     - Varactor offsets from a VDD divider move the C-V curve with the rail, about 40 MHz/V of pushing and 9 ps pp
       after loop peaking.
     - serious
     - Offsets from a bias current into a res_high_po string to VSS, MIM-decoupled, and bank switches biased from
       the tank's common mode.
     - ``vco`` bench prints ``pushing_mhz_per_v`` with the real bias network at every corner.
   * - R4
     - With a silent VCO or one beyond the ILFD's reach, every band count reads about 128 on the free-running ring,
       and a frequency lock detector asserted ``locked`` while ``vctrl`` sat at a rail.
     - fatal
     - Band counts must fall as the code rises, a recount with the trim moved 3 codes must not change, ``locked``
       is judged by phase slip, and two failed reruns set ``cal_fail``.
     - ``logic`` bench cases ``silent_vco``, ``free_running_ring``, ``bands_all_high``, ``bands_all_low``,
       ``vco_stops_after_lock``, ``vco_stops_ring_1pct_fast`` and ``dead_pump`` (RTL around the model)
   * - R5
     - Bands step about 2.8 counts, so a 3-step search can stop one band off, and the varactor knee moved 0.19 V
       from -40 to 85 C, enough to leave the pump's range at 1.71 V.
     - fatal
     - One more count at the neighbouring band, a ``CALTOL`` of 3 counts, and varactor offsets that track ``|Vtp|``.
     - ``vco`` bench prints ``lock_vctrl_v`` at 85 C (ss) and -40 C (ff), and the ``logic`` bench runs
       ``band_step_{10,50,90}_gain_{high,low}``. The cold-to-hot model run is open (crossing runs).
   * - R6
     - If ``ref`` stops, no window ends and ``locked`` stays high while the VCO drifts.
     - serious
     - A watchdog clocked by ``fb`` clears ``locked`` and drops ``loop_en`` after 64 ``fb`` cycles without ``ref``.
     - ``logic`` bench cases ``ref_lost_10us`` and ``reset_with_ref_still``
   * - R7
     - A beta-multiplier pump current goes as 1/(mu R^2), so Icp R moved about 2 times from -40 to 85 C and the
       bandwidth left 1 to 3 MHz.
     - serious
     - Icp is a ZTC gate-source voltage over a res_high_po resistor matched to the filter's.
     - ``benches/blocks/bias.sp`` prints ``icp_r_rel`` at each corner, and the ``model`` bench prints Icp R
       relative to nominal at every corner.
   * - R8
     - The transistor loop is about 144,000 steps, and with the block benches first it could pass 30 minutes.
     - minor
     - The ``loop`` bench has ``minutes = 60`` and prints ``ngspice_minutes``.
     - ``loop`` bench at every corner in CI.
   * - R9
     - Four output chains switch 0.55 to 0.65 pF each, 6.2 to 7.0 mW, over the old budget.
     - minor
     - 7 mW for the output buffers, 19.6 mW in all.
     - ``loop`` bench prints ``power_mw`` at typical, and ``benches/blocks/outbuf.sp`` prints each buffer's power.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A VCO whose lowest band bottoms out at 1.445 GHz reads 131 counts, inside ``CALTOL``. In lock it runs 0.35 %
       fast, under one slip in a 128-cycle window, so ``locked`` rises on an unlocked clock and falls 13 us later,
       and the rerun never sets ``cal_fail``. If every window slips, step 5 has no time-out.
     - fatal
     - ``locked`` also needs ``ref`` and ``fb`` within a 1 ns phase window, step 5 gets a time-out, and a time-out or
       a loss within 4096 cycles of lock counts as a failed run.
     - ``logic`` bench cases ``lowest_band_above_target`` and ``early_losses``
   * - S2
     - The first band count starts 8 cycles after ``vco_en``, before the VCO's filtered tail gate has settled, so
       part of the window counts the free-running ring and the search can end on the wrong band.
     - serious
     - The search waits 64 reference cycles (1.42 us) after ``vco_en``, and the VCO's start time is held below that.
     - ``vco`` bench prints ``start_us`` at every corner against the row ``vco_start``, and the 64-cycle wait in
       ``pll_ctrl`` is run by the ``logic`` bench case ``slow_vco_start``.
   * - S3
     - The trim code had no stated direction. A ladder that slows the ring as the code rises sends the search to an
       end code, about 216 MHz off, which the 300 MHz lock range hides.
     - serious
     - A higher trim code gives a higher free-running frequency, stated in the port table.
     - ``ilfd`` bench prints the free-running frequency at every code and ``trim_step_min_mhz`` against the row
       ``trim_direction`` at every corner. The model's trim curve from it is open (model).
   * - S4
     - Found in the block design, not in a review. The ``vddc`` rail settles within 1 % in 2.6 to 3.5 us, because
       its gate filter must stay below 1 MHz for 20 dB at 10 MHz (``benches/blocks/vddc.sp``, schematic), but step 1 waited 0.7 us, so the first trim
       counts would follow a moving rail.
     - serious
     - Step 1 waits 180 ``ref`` cycles (4.0 us). The lock budget becomes 35.9 us, and ``locked`` rises at 38.7 us.
     - ``benches/blocks/vddc.sp`` prints the settling time, and every cold start of the ``logic`` bench runs the
       180-cycle wait in ``pll_ctrl``.

Review of the first transistor loop
-----------------------------------

Held after the first loop was signed off, by reading its netlists and sign-off runs, with short runs to trace the
findings. Each row names the test or run that covers its fix, or says "open" with what will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - At band 3 and ``vctrl`` = 0.78 V, ``vvar3`` took up 0.12 V per volt of ``vctrl`` through the varactors and
       released it through about 120 kohm and 0.8 pF. The loop followed that 1.5 us doublet and ended 106.7 ps off
       at tt after 2 us.
     - fatal
     - Three PMOS source followers drive the offsets from under 1 kohm (``doc/design_notes/bias-offset-source.md``).
     - ``lock_typical`` in the ``loop`` bench, ``vco_start`` in the ``vco`` bench, and the ``vco`` bench's
       ``offset_pickup_pct`` at every corner.
   * - T2
     - The slices are pfets with drain and source on VSS and the well on ``vctrl``, so no channel forms and the
       n-well loads the filter. With held offsets ``vctrl_cap_pf`` reads 2.81 pF at tt, so the shunt capacitance is
       about 3.6 pF against the plan's 1.8.
     - serious
     - Native nfet_03v3_nvt slices in inversion (drain and source on ``vctrl``, body on VSS), 400, 360 and 160 um,
       the fixed capacitor re-centred, and the filter's shunt MIM cut to 0.3 pF. The channel charge flows through
       ``vctrl``, so C2 is 3.35, 2.75 and 3.26 pF at tt, ss and ff, not the plan's 1.8.
     - ``benches/blocks/vco_slice.sp`` (the capacitance falls at every step from 0.4 to 1.4 V at tt, ss and ff),
       the ``vco`` bench's ``kvco_mhz_per_v``, ``lock_vctrl_v`` and ``vctrl_cap_pf``, and the model's
       ``phase_margin`` at every corner
   * - T3
     - The trim DAC's small bias devices set every stage's current together, and 6 of 16 mismatch samples can't
       reach 720 MHz at any code.
     - fatal
     - Each trim reference is a quarter of the device it copies, at the same length and current density (tail
       1.875/0.15, mirror 5.625/0.15, head 9/0.15 um). The ladder draws about 0.6 mW against the plan's 0.2.
     - ``trim_reach`` at every corner and ``trim_reach_mismatch`` over the 16 samples (``ilfd`` bench)
   * - T4
     - Minimum-length ring devices in single fingers up to 36 um. Quadrature is 4.54 degrees worst of 16 samples and
       duty 3.00 % at ff.
     - serious
     - Ring and injection devices in fingers of 3 um or less. The quadrature spread came from the output buffers, so
       their first stage grew to 4.8/2.4 um. The duty loss at ff came from the all-hvt last pull-up, which is now half
       hvt and half standard threshold. That half is not fully off with its gate at ``vddc`` and leaks 0.3 to
       1.5 uA a buffer, a departure from the plan's rule that we accept for the duty.
     - ``quadrature``, ``duty`` and ``duty_mismatch`` (``ilfd`` bench, ``benches/blocks/outbuf.sp`` driven by the
       ring's waveform)
   * - T5
     - The ``ilfd`` bench drives the ring with sines whose swing and common mode were never taken from the VCO.
     - serious
     - The quadrature and duty run is driven by the transistor VCO and coil at the corner's lock band. Sines drive
       only the free-running runs and the lock search, at the VCO's common mode and swing.
     - ``quadrature_corners`` and ``duty`` (``ilfd`` bench), and ``clk_quad_error_deg`` and ``clk_duty_error_pct``
       printed by the ``loop`` bench over its judged window at every corner
   * - T6
     - ``start_us`` could not exceed the run's 1.45 us, and the tuning figures were read 25 to 400 ns after a step.
     - serious
     - Every ``vco`` bench figure comes from two back-to-back windows of whole cycles at the end of a hold, and is
       refused when they differ by more than 0.3 MHz (sweep), 20 kHz (lock run) or 2 % of the step's charge.
       ``start_us`` can read up to 1.5 us.
     - ``vco_low``, ``vco_high``, ``vco_overlap`` and ``vco_start`` in the ``vco`` bench. The loop presets come from
       its ``lock_band``.
   * - T7
     - With the pump off nothing clears a PFD that wakes with DN set.
     - minor
     - The PFD is held in reset while ``loop_en`` is low (``doc/design_notes/pfd-reset-on-loop-en.md``).
     - ``benches/blocks/pfd.sp`` prints ``held_output_v``, and the ``loop`` bench runs without an extra reference
       edge at every corner.
   * - T8
     - A waveform with an extra pair of crossings in a cycle gives a duty figure instead of an error.
     - minor
     - Crossings of one level always alternate, so the duty reading now refuses any cycle more than 20 % away from
       the median period, which is what an extra or a missing pair of crossings makes.
     - ``tests/test_waveform.py::test_duty_rejects_an_extra_pair_of_crossings``
   * - T9
     - The pump's dummy buffer sinks only 40 uA, so a DN-only pulse drives ``dummy`` toward the rail and the UP
       source dumps its drain charge into ``vctrl`` at the next UP.
     - serious
     - A switched sink on ``dummy`` carries the UP current while DN is on alone
       (``doc/design_notes/cp-dummy-sink.md``). ``dummy`` no longer runs to the rail (326 mV off at tt before), but
       it stays 24 to 32 mV from ``vctrl`` against 20 mV after five attempts, so the item stays open
       (``cp_dummy_tracking`` in ``signoff/pending``).
     - ``benches/blocks/cp.sp`` prints ``dummy_error_mv`` through a 5 ns DN-only pulse (run at tt, ss and ff).

Findings while the model, pump and loop benches were closed
-----------------------------------------------------------

Found by the sign-off runs of the merged design and traced with short runs. Each row names the test or run that
covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The model's VCO was read with ``vctrl`` held by a source. In the loop ``vctrl`` sits on the pump and filter,
       and the varactors' channel current leaves 57 to 91 mV pp at twice the VCO frequency on it, which raises the
       VCO 2 to 4 MHz. ``model_error_pct`` read 19.6, 14.0 and 20.4 % at tt, ss and ff.
     - serious
     - The step fit reads the VCO with ``vctrl`` on the pump at its preset and on the filter, and moves the held
       tuning curve onto that point (``doc/design_notes/model-loop-agreement.md``, third attempt).
     - ``model_agreement`` (``loop`` bench) at every corner
   * - U2
     - The ``pump`` bench ran its VCO free, 0.6 MHz below 32 times the reference at tt, so the tank met each pump
       pulse at another phase, the spur grew through the run and tt gave no settled figure.
     - minor
     - ``ref`` and ``fb`` are divided from the tank, at the worst of four tank phases at each corner
       (``doc/design_notes/pump-spur-settling.md``).
     - ``spur`` (``pump`` bench) at every corner, with the unchanged 2 dB settle test
   * - U3
     - The ``loop`` bench simulated the 400 ns start twice, once to find the feedback edges and once more under the
       step, which cost about 3 of its 27 ngspice minutes a corner, and at ss the second start put the feedback
       edges 90 ps later than the first had.
     - minor
     - One run: the reference and ``loop_en`` are drawn at the first feedback edge after 360 ns, and the lock
       window is 2.2 us (``doc/design_notes/loop-single-run.md``).
     - ``lock_typical``, ``lock_corners`` and ``model_agreement`` (``loop`` bench), and ``tests/test_loop.py``
   * - U4
     - The ILFD post script stopped on the duty reading's refusal of an irregular output, so the stage-swap fault
       gave no quadrature figure and was not caught.
     - serious
     - The spacing is printed first, and only the duty figure is left out when the duty reading refuses the record
       (``doc/design_notes/ilfd-post-stage-swap.md``).
     - ``tests/test_waveform.py::test_post_gives_spacing_but_no_duty_for_an_irregular_output``; the fault
       ``ilfd_stage_swap`` now runs on the ``ilfd_core`` bench (D3)
   * - U5
     - The phase window's two 1 ns delay cells were ideal delays in the logic's testbench top and were not built.
     - minor
     - Two identical ``late_delay`` cells (an RC of the kit's poly resistor and MIM after a low-threshold input
       stage) in ``spice/phase_window.spice`` (``doc/design_notes/window-delay-cell.md``).
     - ``phase_window_delay`` at every corner and ``phase_window_skew`` over 16 mismatch samples (``window`` bench)

Review of the model, logic and corners
--------------------------------------

Held after the loop locked at every corner and the model, pump, logic and window benches landed, by reading the
netlists, the model and the benches, with single-thread VCO step runs at tt, ss and ff and held-out logic cases run
against the RTL around the model. Figures in the fix column come from ``signoff sim`` runs of the named bench on the
schematic netlists, model figures from the model fitted at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Each varactor slice gate sits on its coupling MIM and about 7.9 kohm to its offset, so the tuning transfer
       from ``vctrl`` has a pole and a zero near 7 to 11 MHz, and the capacitance on ``vctrl`` falls above them.
       The model used one gain and a fixed C2, read 100 ns after a step. With both put in, the margin was about
       49.4, 50.1 and 50.5 degrees at tt, ss and ff against 50.
     - fatal
     - The model bench fits the fast share, the time constant and the capacitance's fast share from its ``vco_lock``
       step at every corner, and the loop gain, the edge-by-edge VCO and the loop bench's step fit carry them
       (``doc/design_notes/model-varactor-lag.md``). The filter is now R 7.5 kohm and C1 61.2 pF (34 MIM units),
       which holds R C1 at 0.46 us and lowers the crossover away from the lag (``lpf-margin-with-lag.md``).
       Pole and zero 6.0 / 7.1, 4.6 / 5.0 and 7.9 / 9.6 MHz, judged margin 54.5, 57.6 and 54.3 degrees.
     - ``model`` bench prints ``varactor_pole_mhz`` and ``varactor_zero_mhz`` and judges ``phase_margin`` at every
       corner; ``tests/test_model.py`` has a known-answer loop gain with a pole-zero pair; ``model_agreement``
       (``loop`` bench) carries the lag
   * - V2
     - The model bench read its gain from a held ``vctrl``, 4 % below the loaded curve at tt, and judged margin and
       bandwidth only at the lock point, though calibration can leave a part anywhere within half a band step of
       the preset (up to 25 % more gain at tt). Lock time came from one starting phase, up to 1.5 us short.
     - serious
     - The tuning curves are moved onto the VCO with ``vctrl`` on the pump and filter, the lock band is read at five
       points across its lock range, margin is judged at the gain with the least margin and bandwidth at the end of
       the range nearer its limit, with the lock-point figures printed beside them, and lock time is the worst of 8
       starting phases over a feedback period (``doc/design_notes/model-lock-range.md``).
     - ``phase_margin``, ``bandwidth`` and ``lock_time`` (``model`` bench) at every corner, with
       ``phase_margin_lock_deg`` and ``bandwidth_lock_mhz`` printed beside them; ``tests/test_model.py``
   * - V3
     - With UP on alone, the pump's dummy node lost the DN current and only the class-A buffer output restored it:
       ``dummy`` fell 243 to 256 mV below ``vctrl`` over a 5 ns UP-only pulse, and the next DN took about 70 fC
       more from ``vctrl``.
     - serious
     - A switched source on ``dummy``, the mirror of the switched sink, on its own 21 uA bias leg and driven by a
       NAND3 of ``up``, ``dnb`` and ``loop_en``; the sink leg was halved so that the pump draws no more than before
       (``doc/design_notes/cp-dummy-source.md``). ``dummy`` now stays within 22 to 28 mV through the UP-only pulse
       and 23 to 35 mV through the DN-only pulse, against a 20 mV target that stays open.
     - ``benches/blocks/cp.sp`` prints the dummy error through a 5 ns UP-only and a 5 ns DN-only pulse (run at tt,
       ss and ff); ``cp_dummy_tracking`` in ``signoff/pending``
   * - V4
     - The pump bench's ``vctrl`` ramped 235 and 640 uV a cycle at ss and ff and the ramp was fitted out, the gain
       came from held steps read before the gate networks settled, and the worst tank phase was a per-corner
       constant found in separate runs.
     - minor
     - ``vctrl`` and the top of C1 are tied while the VCO starts, the ``fb`` delay is moved twice by Newton steps
       on the ties' charge, and the free run must then drift less than 10 uV a cycle or the bench fails. The gain
       comes from the balanced run and a second loaded VCO 40 mV lower, checked settled within 1 %. One reference
       delay serves every corner (``doc/design_notes/pump-balanced-run.md``). The bench does not search the tank
       phase, and at one other phase it refuses the run at tt and ss.
     - ``spur`` (``pump`` bench) at every corner, with ``vctrl_drift_uv_per_cycle``; ``tests/test_spur.py``;
       ``pump_tank_phase`` in ``signoff/pending``
   * - V5
     - One extra or missing ``fb`` edge in lock left the slip count off zero for good, so a second one 30 us later
       dropped lock. The band-order check compared only the last pair, so a band curve out of order locked at the
       edge of the ``vctrl`` range unflagged. A dead ``fb`` and a silent VCO reported cause 1, not the documented
       2, and the document's results table did not match the bench.
     - serious
     - The slip count steps back toward zero after every 128 clean cycles, every band count is kept and the chosen
       band is checked against both neighbours, the trim-offset check is judged before the band order, and the
       results table is written by the bench (``doc/design_notes/logic-slip-leak.md``,
       ``logic-band-order.md``).
     - ``logic`` bench cases ``two_glitches_30us``, ``two_missing_edges_30us``, ``two_glitches_1us``,
       ``band_order_reversed``, ``band_order_reversed_below`` and ``dead_fb_after_vco_en``, with the cause
       asserted in every case that ends in ``cal_fail``; ``doc/pll_ctrl_results.rst`` from
       ``python3 -m sampling_clock.logic --table`` (RTL around the model)

The drawn ILFD
--------------

Found while the ILFD was drawn (``layout/ilfd.tcl``) and its extraction replaced the schematic in the product
benches. Each row names the check or run that covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The schematic carried 5 fF of estimated wire load a node. The drawn cell has 41.9 fF on each phase node and
       48 fF on each VCO bus, and the extracted ring runs at 0.65 of the bare schematic (675.8 MHz at code 15, tt),
       so the trim search ended on code 15 at tt and ss and in every sample.
     - fatal
     - The trim ladder's range is moved up (``Rbase`` L 6.48 to 2.55, ``Rlad_out`` L 7.63 to 1.5), the ring and
       its layout unchanged. On the extraction the search lands on codes 7, 11 and 4 at tt, ss and ff and on 6 to 9
       over the samples, and the ILFD with its ladder draws 2.51 mW at tt (``doc/design_notes/ilfd-dac-range.md``).
       The estimated wire loads are gone from the schematic, and the models configuration simulates the layout.
     - ``trim_reach``, ``trim_reach_mismatch`` and ``trim_direction`` (``ilfd`` bench, extracted)
   * - D2
     - The layout fault drew every head PMOS at half width, because the slice is drawn once and placed four times,
       where the specification's fault is one injection device.
     - minor
     - The slice is drawn by a procedure, and the fault draws the q0 slice's head PMOS alone at 6 fingers in a
       second slice cell. The script deletes old cells before drawing, so a patched build never draws over an
       earlier one.
     - fault ``injection_width`` (``lvs:ilfd`` in ``signoff/ilfd.toml``), which fails on ``XMcA`` alone
   * - D3
     - Once the benches simulate the extraction, the stage-swap fault, a patch of the schematic, no longer reaches
       them.
     - serious
     - The patch draws the same swap in the layout script, so schematic and layout still match in LVS, and the
       fault is built with ``make netlists layout``. It runs in ``signoff/ilfd.toml`` on the ``ilfd_core``
       bench, which reads the spacing of a ring that has not locked, and the project row ``ilfd_drawn_lock``
       fails such a ring (``doc/design_notes/ilfd-stage-swap-fault.md``).
     - fault ``ilfd_stage_swap`` (``ilfd_drawn_quadrature``), ``tests/test_ilfd_core.py``
   * - D4
     - With the extraction the loop deck's operating point was found at some corners and not others, each small
       change of the circuit moving which, and ngspice's transient method then ran for over 8 minutes.
     - serious
     - The ring's outputs are held apart while the operating point is found, and a first op-only pass tries plain
       and relaxed stepping in turn and hands every node voltage to the run as a nodeset
       (``doc/design_notes/loop-extracted-ilfd.md``).
     - ``loop`` bench at tt, ss and ff; op-only runs of the loop deck at the three corners
   * - D5
     - Magic writes each finger as a device, 152 transistor instances for the schematic's 20, and the loop's start
       cost 78 % more CPU time than with the fingers merged.
     - minor
     - The loop and model benches merge parallel fingers into multi-finger devices with the diffusion of each net
       summed (``sampling_clock/fingers.py``). The deck benches still simulate every finger.
     - ``tests/test_fingers.py``; ``ilfd_core`` deck at tt with and without the merge
       (``doc/design_notes/loop-extracted-ilfd.md``)
   * - D6
     - At ss the ilfd bench prints an upper lock edge of 1.995 GHz on the extraction, below the plan's 2.04 GHz.
       Its bisection locked at 1.995 and not at 2.0875 GHz, and a run at 2.04 GHz alone locks.
     - minor
     - The high-edge search tries the planned 2.04 GHz first and bisects the rest, so a part that locks at the
       plan's edge prints at least that (``doc/design_notes/ilfd-dac-range.md``). The end point of 4.4 GHz is
       tried last, only when every step below it locked (``doc/design_notes/ilfd-lock-search-order.md``).
     - ``ilfd`` bench at ss on the extraction (``lock_high_ghz`` 2.04)
   * - D7
     - In the clean-clone run of eabfa78 the loop at ss had not settled within 2.2 us after ``loop_en`` (9.0 ps a
       window against 5 ps). The drawn cell lowers the VCO, so at ss the loop slews ``vctrl`` from its preset to
       1.105 V, about twice as far as before.
     - serious
     - The loop runs 2.8 us after ``loop_en``. The first 2.8 us run was void, because ngspice refused the
       10,044-character line that composed the longer reference, so the reference is now composed in pieces
       (``doc/design_notes/loop-ss-settling.md``).
     - ``loop`` bench at ss (``lock_drift_ps`` 2.05, ``lock_phase_ps`` 15.0); ``tests/test_loop.py``
       (the whole reference loaded through ngspice)
   * - D8
     - In the same run the vco bench refused its lock figures at tt and ff, because its charge check counted the
       steady leak on ``vctrl``, which the figure already takes out, as a step still moving.
     - serious
     - The check takes out the same drift as ``vctrl_cap_pf`` and keeps its 2 % tolerance
       (``doc/design_notes/vco-charge-drift.md``).
     - ``vco_start`` and the vco bench's lock figures at tt, ss and ff (run ``vco_check`` of a2db616, 0.244, 0.240
       and 0.249 us). The clean-clone run of 3aff80a stopped the vco deck at its 30-minute allowance, so it gave no
       figure (``doc/design_notes/vco-time-allowance.md``).
   * - D9
     - The two sign-off runs printed 366.4 CPU-minutes together against a bar of 318 here (481.8 in the run of
       3aff80a, on a machine loaded beyond its cores, with the 2.8 us loop and the flow bench). The deck benches
       simulate every drawn finger, and the vco, ilfd and stage-swap runs rose from 46, 37 and 9 to 76, 56 and 16
       CPU-minutes.
     - minor
     - Open. The loop and model benches merge the fingers (the loop fell from 132 to 111 CPU-minutes). The faults
       now run on the filter alone and on ``ilfd_core``, and the vco, ilfd, model, pump and loop benches end on
       their own settling checks: the clean-clone run of c3f214b cost 163 yardsticks (152.4 CPU-minutes, 56.2 s
       yardstick) against the bar of 120, with the loop at 18 a run against 12
       (``doc/design_notes/signoff-cost.md``, fourth round).
     - ``signoff_cost`` in ``signoff/pending``

Flow, crossings and release
---------------------------

Found while the logic went through the stock OpenROAD flow, the crossings were run (``make crossings``,
``doc/crossings.rst``), the benches were given one ngspice runner and the datasheet was written. Each row names the
test or run that covers its fix, or says "open".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The logic's slow-corner paths from the Gray synchroniser through the slip arithmetic to the sequencer start
       at -1.555 ns of setup slack in the repair after global routing.
     - minor
     - None in the RTL: the stock flow's repair closes them, with about 1 ns left of the 22.2 ns period
       (``doc/design_notes/flow-setup-slow-corner.md``). A longer chain there needs a register after the
       synchroniser.
     - ``flow`` bench (``setup_slack_ns`` 1.034, ``hold_slack_ns`` 0.170, ``route_violations`` 0)
   * - E2
     - The flow's per-corner slack hook failed on a command this OpenSTA lacks, and the failed step left its log
       behind, so ``make`` took the step as done and a rerun read no figure.
     - minor
     - The hook uses ``worst_slack -corner``, and ``flow/run.py`` starts from an empty folder and trusts only the
       flow's exit code (``doc/design_notes/flow-corner-slack-report.md``).
     - ``tests/test_flow.py`` (missing, cut and untimed reports fail); ``flow`` bench
   * - E3
     - The model judged ``bandwidth`` and ``phase_margin`` on the slope of tuning segments 1 to 3 mV long, between
       readings of different runs. One set the ff bandwidth to 1.084 MHz (56.1 MHz/V against 77 to 88 either
       side), and at ss, 85 C with low passives one failed both rows (0.654 MHz, 46.66 degrees).
     - serious
     - Slopes are taken over tuning points at least 15 mV apart
       (``doc/design_notes/model-range-gain-short-segment.md``).
     - ``tests/test_model.py`` (a 1 mV reading 30 kHz off a line, both signs); ``model`` bench at every corner
   * - E4
     - A stand-alone run of the loop deck wrote table rows whose printed time repeated the row before (steps under
       the printed resolution at an edge), and the table reader refused them. The loop bench reads its table the
       same way.
     - minor
     - A row whose time repeats the one before is dropped; time running back still fails.
     - ``tests/test_waveform.py``
   * - E5
     - The Python benches had four ngspice runners with different log checks (the loop's caught only ``Error`` and
       its own failure lines), three parsers of ``name = value`` lines, two CPU readings, and the model imported
       simulation code around a circle of imports.
     - minor
     - One runner, ``sampling_clock/ngspice.py``, with the strictest check of the four. The model holds only its
       equations and its bench moved to ``model_bench.py``. Every deck text is unchanged
       (``doc/design_notes/bench-runner.md``).
     - ``tests/test_ngspice.py``, ``tests/test_imports.py``; 81 decks compared before and after; ``loop``,
       ``model`` and ``pump`` at tt with the same figures
   * - E6
     - ``make loop`` ran for about 35 minutes without a word, and under ``signoff sim`` ngspice reports no
       simulated time.
     - minor
     - ``make loop`` extracts the drawn ILFD (``signoff extract``) and runs the loop bench directly at tt on it,
       printing the simulated time every minute.
     - ``tests/test_ngspice.py`` (progress reading), ``tests/test_bench.py``; a run of ``make loop`` on 4516b09
       (progress every minute, ``lock_phase_ps`` 21.42 and ``power_mw`` 14.79, as the sign-off's loop bench)
   * - E7
     - At ss, 1.71 V, -40 C with high passives the ILFD trim ends on code 15 (``trim_reach``), the phase-window
       delay is 1.450 ns (``phase_window_delay``, at most 1.4) and the TSPC divider miscounts at 1.0 GHz; at the
       cold crossings the model fit's VCO start run and the supply runs' settle are too short.
     - serious
     - Open. Causes and proposed fixes are in ``doc/design_notes/ilfd-trim-reach-cold.md``,
       ``window-cold-slow-delay.md``, ``tspc-cold-fmax.md`` and ``model-fit-start-cold.md``.
     - ``crossing_trim_reach``, ``crossing_window_delay``, ``crossing_tspc_fmax`` and ``crossing_model_runs`` in
       ``signoff/pending``
   * - E8
     - The pump's dummy node is 34 to 54 mV from ``vctrl`` at the crossings, against the plan's 20 mV.
     - minor
     - Open, with the corner figures (``doc/design_notes/cp-dummy-crossings.md``).
     - ``cp_dummy_tracking`` in ``signoff/pending``
   * - E9
     - In the clean-clone run of 3aff80a the vco deck was stopped at every corner by the sign-off's default 30
       minutes for a deck, because a stand-alone ``make loop`` ran beside the sign-off and loaded the machine beyond
       its cores. Every other row passed.
     - serious
     - The vco bench has a 60-minute allowance, as the loop has 90 (``doc/design_notes/vco-time-allowance.md``).
     - ``vco_check``: ``signoff sim signoff/sampling_clock.toml vco -j 3`` on a clean clone of a2db616, every vco
       row met. Not yet covered by a whole clean-clone run.

Review of the drawn ILFD, the flow and the release
--------------------------------------------------

Held after the drawn ILFD, the margin repairs, the flow and the datasheet landed, on the clean-clone sign-off of
70816a2, by reading the netlists, the layout and the benches, with six single-thread decks and held-out cases
against the RTL. The rows below name the test or run that shows each fault gone, or say what stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - At ss the 16 mismatch samples on the extraction read 3.71 degrees (``quadrature``, limit 3) and 1.68 %
       (``duty_mismatch``), and 2.78 degrees at tt. About 2 degrees of the worst sample arose in ``outbuf``: the
       stage 2 PMOS rising against the cross-coupled pair's NMOS, and the stage 1 PMOS on the ring's slow falling
       edge. The two halves of each ring stage were mirror images with odd finger counts, so source and drain
       were swapped between them.
     - serious
     - A gate offset scan (``benches/blocks/outbuf_mismatch.py``) ranked the buffer devices. Stage 1 PMOS, stage
       2 and the pair are doubled at the same finger widths, stage 3 is 28/10 um to centre the duty, and the trim
       ladder's ``Rbase`` is at L=2.2 to give back the ring speed at ss. Every ILFD row has an even finger count,
       so mirrored slices match in source and drain (``doc/design_notes/outbuf-quadrature-mismatch.md``,
       ``ilfd-even-fingers.md``, ``ilfd-trim-reach-buffer-load.md``). A 12 um first stage read 1.96 degrees at tt
       but narrowed the ILFD's lock range at ss until the model bench found no lock there
       (``outbuf-first-stage-lock-range.md``).
     - ``quadrature`` and ``duty_mismatch`` (``ilfd`` bench, 16 samples at tt and at ss, extracted) in the
       sign-off; the trim rows, ``quadrature_corners`` and ``duty`` at every corner; ``signoff/ilfd.toml``
       (DRC, LVS, ``ilfd_drawn_quadrature``). The aim of 2.0 degrees at tt is missed by 0.04
       (``outbuf_quadrature_tt`` in ``signoff/pending``).
   * - W2
     - The ``spur`` row came from the pump bench alone, with clean 100 ps edges at one tank phase and 35 to 41 ps
       of static offset, while the loop holds 0.9 to 24.8 ps. Its ties also left 20 pF behind 200 ohm on
       ``vctrl`` and C1 through the judged windows, so it read the spur about 14 dB low (-97.5 against -83.6 dBc
       at tt with the ILFD schematic), and it refused its balance at 1.0868 and 1.1736 ns at tt and 1.2604 ns at
       ss.
     - moderate
     - The ties fade whole, and a third balance step on the drift of C1 balances the free run at every tank phase.
       The balance is judged on the drift of C1 (10 uV a cycle), because ``vctrl``'s mean per cycle jumps by up to
       90 uV with the tank's edge bridge while C1 stays smooth. The four phases lie within 1.8 dB at tt with the
       extracted ILFD, and every corner is judged at the worst of them, 1.0 ns. The loop bench prints the spur of
       its own locked ``vctrl`` (``spur_vco_dbc``, ``spur_out_dbc``), and the datasheet gives the hand bound
       beside both (``doc/design_notes/pump-tie-capacitor.md``, ``pump-free-balance.md``,
       ``loop-locked-spur.md``).
     - ``spur`` (``pump`` bench) and ``spur_vco_dbc``, ``spur_out_dbc`` (``loop`` bench) at every corner in the
       sign-off; ``tests/test_spur.py``, ``tests/test_loop.py``. The phases were searched at tt only
       (``pump_tank_phase`` in ``signoff/pending``).
   * - W3
     - The pump dummy's tracking was judged on 5 ns pulses only. On 20 ns single-sided pulses, as in acquisition,
       the dummy is up to 64 mV from ``vctrl`` (DN only, tt) and 44 mV (UP only, ff), and it leaves up to
       -30.4 fC (ss) for the next pulse.
     - minor
     - ``benches/blocks/cp.sp`` drives 5 and 20 ns UP-only and DN-only pulses and reads the distance and the
       charge error: the charge that a 200 ps overlap one reference period later delivers to ``vctrl``, less the
       same overlap's charge after a rest, settled within 1 fC. The 20 mV limit stands and is still missed
       (``doc/design_notes/cp-dummy-long-pulses.md``).
     - ``benches/blocks/cp.sp`` at tt, ss and ff (not part of the sign-off); open as ``cp_dummy_tracking`` in
       ``signoff/pending``
   * - W4
     - ``judged_loop`` paired every gain of the lock range with the lock point's C2. The varactor capacitance on
       ``vctrl`` falls as ``vctrl`` rises (3.08 pF from 0.55 to 0.72 V against 2.20 pF at the lock step at ss),
       so steep segments below the lock point were judged with too little C2 and those above it with too much.
     - minor
     - The ``vco_lock`` run of the model fit reads the varactor charge at each tuning point, with the leak and the
       lag left in each slot taken out, and holds its lowest point 60 ns. The model pairs each gain with the rise
       of the charge over the same segment (``doc/design_notes/model-range-varactor-capacitance.md``). At the
       ``ss_cold`` crossing the bandwidth is then 0.966 MHz against 1 at the segment's mean gain; a part
       calibrated on band 0 at ss 85 C and cooled locks lower on it and misses by more.
     - ``phase_margin`` and ``bandwidth`` (``model`` bench, which prints ``vctrl_cap_margin_pf`` and
       ``vctrl_cap_bandwidth_pf``) at every corner; ``tests/test_model.py``
       (``test_range_ends_take_their_own_varactor_capacitance``, a closed-form third-order loop) and
       ``tests/test_blocks.py`` (charge readings). The fault ``filter_resistor`` now fails ``filter_zero`` on
       the filter alone (``lpf`` bench), not this row. The crossing is open as
       ``crossing_bandwidth`` in ``signoff/pending``.
   * - W5
     - With band 3 at 133 counts above band 2 at 129 and band 4 at 125.5, the search chose band 4, whose
       neighbours are in order, and the part locked at ``vctrl`` = 1.315 V, outside 0.6 to 1.2 V, unflagged. A
       silent VCO with a ring that the trim does not move reported cause 1, where the document gives cause 2.
     - moderate
     - The first eight cycles of the trim-offset check scan every counted band in code order. Counts out of order
       give cause 1, and counts that all lie within one count give cause 2, judged with the trim-offset recount.
       No count is added and lock times are unchanged. ``doc/pll_ctrl.rst`` states what the check cannot see
       (uncounted bands, an ordered curve with a step wider than the range, ``vctrl`` drift after lock), which
       would need a window comparator on ``vctrl`` (``doc/design_notes/logic-band-order-away.md``).
     - ``logic`` bench cases ``band_order_reversed_away`` (cause 1) and ``silent_vco_fixed_ring`` (cause 2), with
       every case passing; ``flow`` bench on the new RTL; fault ``band_search``

Documents read against the runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The band choice resolves one count; at ss it can end on band 0, below the judged lock range.
     - moderate
     - Documents state it.
     - open: no run judges band 0 at ss (``band_choice_one_count`` in ``signoff/pending``)
