.. Generated file, do not edit.
.. Made by: python3 doc/datasheet_tables.py /work/ci/main/build/signoff/sampling_clock/report.json /work/ci/main/build/signoff/ilfd/report.json --run 'clean-clone sign-off of 3aff80a'
.. From the clean-clone sign-off of 3aff80a.

Every figure in these tables comes from the clean-clone sign-off of 3aff80a (``sampling_clock`` ended SIGNOFF FAIL, ``ilfd`` ended SIGNOFF PASS).
27 of 31 rows are met. Not met: ``vco_low``, ``vco_high``, ``vco_overlap``, ``vco_start`` (project).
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
     - no value
     - no value
     - no value
     - schematic, ILFD extracted (``vco``)
     - failed: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out)
   * - ``vco_high``
     - at least 1.47 GHz
     - no value
     - no value
     - no value
     - schematic, ILFD extracted (``vco``)
     - failed: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out)
   * - ``vco_overlap``
     - at least 0 MHz
     - no value
     - no value
     - no value
     - schematic, ILFD extracted (``vco``)
     - failed: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out)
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
     - 1.168
     - model, ILFD extracted (``model``)
     - met
   * - ``phase_margin``
     - at least 50 deg
     - 55.75
     - 58.76
     - 54.73
     - model, ILFD extracted (``model``)
     - met
   * - ``lock_typical``
     - at most 50 ps
     - 21.41
     -
     -
     - schematic, ILFD extracted (``loop``)
     - met
   * - ``lock_corners``
     - at most 50 ps
     - 21.41
     - 15.03
     - 18.64
     - schematic, ILFD extracted (``loop``)
     - met
   * - ``model_agreement``
     - at most 20 %
     - 5.929
     - 12.57
     - 5.752
     - schematic, ILFD extracted (``loop``)
     - met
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
     - 1.034
     -
     -
     - routed logic (``flow``)
     - met
   * - ``logic_hold``
     - at least 0 ns
     - 0.17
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
     - no value
     - no value
     - no value
     - schematic, ILFD extracted (``vco``)
     - failed: 3 of 3 runs gave no value: at tt, ngspice had not finished after 30 minutes (patience = 3 triples every time-out)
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
