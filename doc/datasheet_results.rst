.. Generated file, do not edit.
.. Made by: python3 doc/datasheet_tables.py /work/ci/main/build/signoff/sampling_clock/report.json /work/ci/main/build/signoff/ilfd/report.json --run 'clean-clone sign-off of eabfa78' --out doc/datasheet_results.rst
.. From the clean-clone sign-off of eabfa78.

Every figure in these tables comes from the clean-clone sign-off of eabfa78 (``sampling_clock`` ended SIGNOFF FAIL, ``ilfd`` ended SIGNOFF PASS).
25 of 31 rows are met. Not met: ``lock_corners``, ``model_agreement``, ``logic_setup``, ``logic_hold``, ``logic_route``, ``vco_start`` (project).
A blank cell is a corner at which the specification does not judge the row. A figure marked "printed, not taken" is one the bench printed at a corner whose run passed, in a row that took no value because another corner failed.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 9 9 14 30

   * - row
     - limit
     - tt
     - ss
     - ff
     - source
     - state
   * - ``vco_low``
     - at most 1.41 GHz
     - 1.273
     - 1.216
     - 1.334
     - schematic, ILFD extracted (``vco``)
     - met
   * - ``vco_high``
     - at least 1.47 GHz
     - 1.557
     - 1.499
     - 1.618
     - schematic, ILFD extracted (``vco``)
     - met
   * - ``vco_overlap``
     - at least 0 MHz
     - 27.65
     - 22.01
     - 33.74
     - schematic, ILFD extracted (``vco``)
     - met
   * - ``jitter``
     - at most 1.5 ps rms
     - 0.8692
     -
     -
     - model, ILFD extracted (``model``)
     - met
   * - ``jitter_stretch`` (stretch)
     - at most 1.2 ps rms
     - 0.8692
     -
     -
     - model, ILFD extracted (``model``)
     - met (stretch)
   * - ``spur``
     - at most -40 dBc
     - -85.36
     - -86.62
     - -86.01
     - schematic, ILFD extracted (``pump``)
     - met
   * - ``spur_stretch`` (stretch)
     - at most -45 dBc
     - -85.36
     - -86.62
     - -86.01
     - schematic, ILFD extracted (``pump``)
     - met (stretch)
   * - ``supply_dj``
     - at most 10 ps pp
     - 4.707
     - 8.578
     - 3.541
     - model, ILFD extracted (``model``)
     - met
   * - ``quadrature``
     - at most 3 deg, 16 samples
     - 2.777 worst (sample 10), 16 of 16 from 0.3954 to 2.777
     -
     -
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``quadrature_corners``
     - at most 3 deg
     - 0.0791
     - 0.1206
     - 0.0302
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``duty``
     - at most 2 %
     - 0.348
     - 0.8886
     - 0.8559
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``duty_mismatch``
     - at most 2 %, 16 samples
     - 0.9679 worst (sample 9), 16 of 16 from 0.3119 to 0.9679
     -
     -
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``lock_time``
     - at most 40 us
     - 35.89
     - 35.69
     - 35.51
     - model, ILFD extracted (``model``)
     - met
   * - ``bandwidth``
     - 1 to 3 MHz
     - 1.212
     - 1.161
     - 1.084
     - model, ILFD extracted (``model``)
     - met
   * - ``phase_margin``
     - at least 50 deg
     - 55.75
     - 58.76
     - 54.19
     - model, ILFD extracted (``model``)
     - met
   * - ``lock_typical``
     - at most 50 ps
     - 20.64
     -
     -
     - schematic, ILFD extracted (``loop``)
     - met
   * - ``lock_corners``
     - at most 50 ps
     - 20.64 (printed, not taken)
     - no value
     - 18.6 (printed, not taken)
     - schematic, ILFD extracted (``loop``)
     - failed: 1 of 3 runs gave no value: at ss, the command of bench loop exited with 1: loop: the phase error still moves 9.0 ps from one 10-cycle window to the next at the end of the run, over 5 ps, so it has not settled
   * - ``model_agreement``
     - at most 20 %
     - 5.93 (printed, not taken)
     - no value
     - 5.752 (printed, not taken)
     - schematic, ILFD extracted (``loop``)
     - failed: 1 of 3 runs gave no value: at ss, the command of bench loop exited with 1: loop: the phase error still moves 9.0 ps from one 10-cycle window to the next at the end of the run, over 5 ps, so it has not settled
   * - ``power``
     - at most 36 mW
     - 14.79
     -
     -
     - schematic, ILFD extracted (``loop``)
     - met
   * - ``logic_bench``
     - at most 0 cases
     - 0
     -
     -
     - RTL (``logic``)
     - met
   * - ``logic_cases``
     - at least 6 cases
     - 30
     -
     -
     - RTL (``logic``)
     - met
   * - ``logic_setup``
     - at least 0 ns
     - no value
     -
     -
     - routed logic (``flow``)
     - not met, pending: pll_ctrl is built and passes its bench, but its flow script is not built yet
   * - ``logic_hold``
     - at least 0 ns
     - no value
     -
     -
     - routed logic (``flow``)
     - not met, pending: pll_ctrl is built and passes its bench, but its flow script is not built yet
   * - ``logic_route``
     - at most 0 violations
     - no value
     -
     -
     - routed logic (``flow``)
     - not met, pending: pll_ctrl is built and passes its bench, but its flow script is not built yet
   * - ``vco_start`` (project)
     - at most 1.4 us
     - no value
     - no value
     - no value
     - schematic, ILFD extracted (``vco``)
     - failed: 2 of 3 runs gave no value: at tt, no line 'start_us = number' was printed (only: wa, wb, tsc, f_low_ghz, f_high_ghz, overlap_mhz, tgrow, tstarta and 4 more)
   * - ``trim_direction`` (project)
     - at least 1 MHz
     - 33.25
     - 24.23
     - 42.69
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``trim_reach`` (project)
     - 1 to 14 code
     - 7
     - 11
     - 4
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``trim_reach_mismatch`` (project)
     - 1 to 14 code, 16 samples
     - 9 worst (sample 1), 16 of 16 from 6 to 9
     -
     -
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``phase_window_delay`` (project)
     - 0.7 to 1.4 ns
     - 1.009
     - 1.261
     - 0.7955
     - schematic (``window``)
     - met
   * - ``phase_window_skew`` (project)
     - -50 to 50 ps, 16 samples
     - -21.6 worst (sample 16), 16 of 16 from -21.6 to -0.561
     -
     -
     - schematic (``window``)
     - met
   * - ``ilfd_drawn_quadrature``
     - at most 3 deg
     - 0.08488
     - 0.06156
     - 0.1166
     - extracted (``ilfd_core``)
     - met

The drawn ILFD, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 20 40 20

   * - figure
     - value
     - from
   * - area of ``ilfd``
     - 5178 um2
     - ``ilfd`` LVS
   * - extracted wiring of ``ilfd``
     - 483.5 fF
     - ``ilfd`` extraction
   * - DRC of ``ilfd``
     - no violation
     - ``ilfd``
   * - LVS of ``ilfd``
     - 40 devices and 10 ports match
     - ``ilfd``
   * - margin of ``quadrature``
     - 0.2234 deg (2.777 at tt sample 10 against at most 3 deg, 16 samples)
     - schematic, ILFD extracted (``ilfd``)
   * - margin of ``quadrature_corners``
     - 2.879 deg (0.1206 at ss against at most 3 deg)
     - schematic, ILFD extracted (``ilfd``)
   * - margin of ``duty``
     - 1.111 % (0.8886 at ss against at most 2 %)
     - schematic, ILFD extracted (``ilfd``)
   * - margin of ``duty_mismatch``
     - 1.032 % (0.9679 at tt sample 9 against at most 2 %, 16 samples)
     - schematic, ILFD extracted (``ilfd``)
   * - margin of ``ilfd_drawn_quadrature``
     - 2.883 deg (0.1166 at ff against at most 3 deg)
     - extracted (``ilfd_core``)
