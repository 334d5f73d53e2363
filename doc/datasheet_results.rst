.. Generated file, do not edit.
.. Made by: python3 doc/datasheet_tables.py /work/ci/main/build/signoff/sampling_clock/report.json /work/ci/main/build/signoff/ilfd/report.json --run 'clean-clone sign-off of e0e1c05'
.. From the clean-clone sign-off of e0e1c05.

Every figure in these tables comes from the clean-clone sign-off of e0e1c05 (``sampling_clock`` ended SIGNOFF PASS, ``ilfd`` ended SIGNOFF PASS).
34 of 34 rows are met.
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
     - 27.63
     - 22
     - 33.73
     - schematic, ILFD extracted (``vco``)
     - met
   * - ``jitter``
     - at most 1.5 ps rms
     - 0.8697
     -
     -
     - model, ILFD extracted (``model``)
     - met
   * - ``jitter_stretch`` (stretch)
     - at most 1.2 ps rms
     - 0.8697
     -
     -
     - model, ILFD extracted (``model``)
     - met (stretch)
   * - ``spur``
     - at most -40 dBc
     - -71.76
     - -69.74
     - -71.09
     - schematic, ILFD extracted (``pump``)
     - met
   * - ``spur_stretch`` (stretch)
     - at most -45 dBc
     - -71.76
     - -69.74
     - -71.09
     - schematic, ILFD extracted (``pump``)
     - met (stretch)
   * - ``supply_dj``
     - at most 10 ps pp
     - 4.665
     - 8.535
     - 3.502
     - model, ILFD extracted (``model``)
     - met
   * - ``quadrature``
     - at most 3 deg, 16 samples
     - 2.427 worst (ss sample 1), 32 of 32 from 0.2815 to 2.427
     -
     -
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``quadrature_corners``
     - at most 3 deg
     - 0.0733
     - 0.1268
     - 0.0225
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``duty``
     - at most 2 %
     - 0.3157
     - 0.4841
     - 0.5242
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``duty_mismatch``
     - at most 2 %, 16 samples
     - 1.196 worst (ss sample 1), 32 of 32 from 0.3675 to 1.196
     -
     -
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``lock_time``
     - at most 40 us
     - 35.89
     - 38.13
     - 35.56
     - model, ILFD extracted (``model``)
     - met
   * - ``bandwidth``
     - 1 to 3 MHz
     - 1.191
     - 1.125
     - 1.143
     - model, ILFD extracted (``model``)
     - met
   * - ``phase_margin``
     - at least 50 deg
     - 56.16
     - 57.21
     - 53.85
     - model, ILFD extracted (``model``)
     - met
   * - ``lock_typical``
     - at most 50 ps
     - 21.27
     -
     -
     - schematic, ILFD extracted (``loop``)
     - met
   * - ``lock_corners``
     - at most 50 ps
     - 21.27
     - 20.75
     - 18.22
     - schematic, ILFD extracted (``loop``)
     - met
   * - ``model_agreement``
     - at most 20 %
     - 4.928
     - 6.137
     - 4.718
     - schematic, ILFD extracted (``loop``)
     - met
   * - ``power``
     - at most 36 mW
     - 15.13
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
     - 32
     -
     -
     - RTL (``logic``)
     - met
   * - ``logic_setup``
     - at least 0 ns
     - 1.264
     -
     -
     - routed logic (``flow``)
     - met
   * - ``logic_hold``
     - at least 0 ns
     - 0.161
     -
     -
     - routed logic (``flow``)
     - met
   * - ``logic_route``
     - at most 0 violations
     - 0
     -
     -
     - routed logic (``flow``)
     - met
   * - ``vco_start`` (project)
     - at most 1.4 us
     - 0.243
     - 0.2431
     - 0.2493
     - schematic, ILFD extracted (``vco``)
     - met
   * - ``trim_direction`` (project)
     - at least 1 MHz
     - 30.58
     - 22.56
     - 40.45
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``trim_reach`` (project)
     - 1 to 14 code
     - 7
     - 11
     - 3
     - schematic, ILFD extracted (``ilfd``)
     - met
   * - ``trim_reach_mismatch`` (project)
     - 1 to 14 code, 16 samples
     - 9 worst (tt sample 1), 16 of 16 from 6 to 9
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
     - -21.6 worst (tt sample 16), 16 of 16 from -21.6 to -0.561
     -
     -
     - schematic (``window``)
     - met
   * - ``filter_zero`` (project)
     - 230 to 530 kHz
     - 346.6
     - 267.9
     - 463
     - schematic (``lpf``)
     - met
   * - ``filter_pole`` (project)
     - 45 to 105 MHz
     - 67.52
     - 52.09
     - 90.26
     - schematic (``lpf``)
     - met
   * - ``ilfd_drawn_quadrature``
     - at most 3 deg
     - 0.08618
     - 0.08359
     - 0.1102
     - extracted (``ilfd_core``)
     - met
   * - ``ilfd_drawn_lock`` (project)
     - at least 1 flag
     - 1
     - 1
     - 1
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
     - 484.7 fF
     - ``ilfd`` extraction
   * - DRC of ``ilfd``
     - no violation
     - ``ilfd``
   * - LVS of ``ilfd``
     - 40 devices and 10 ports match
     - ``ilfd``
   * - margin of ``quadrature``
     - 0.5727 deg (2.427 at ss sample 1 against at most 3 deg, 16 samples)
     - schematic, ILFD extracted (``ilfd``)
   * - margin of ``quadrature_corners``
     - 2.873 deg (0.1268 at ss against at most 3 deg)
     - schematic, ILFD extracted (``ilfd``)
   * - margin of ``duty``
     - 1.476 % (0.5242 at ff against at most 2 %)
     - schematic, ILFD extracted (``ilfd``)
   * - margin of ``duty_mismatch``
     - 0.8042 % (1.196 at ss sample 1 against at most 2 %, 16 samples)
     - schematic, ILFD extracted (``ilfd``)
   * - margin of ``ilfd_drawn_quadrature``
     - 2.89 deg (0.1102 at ff against at most 3 deg)
     - extracted (``ilfd_core``)
