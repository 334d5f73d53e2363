Crossings of the corners
========================

The sign-off corners tie each transistor corner to one supply, one temperature and one passive corner: ss at
1.71 V and 85 C with high resistors and capacitors, ff at 1.89 V and -40 C with low ones. The specification's ranges
allow other combinations, and before the corners count as closed each block's shortest bench is run once at the
ones that bear on this design. These runs are outside CI. They are made by ``make crossings``, which runs
``python3 -m sampling_clock.crossings`` in three passes, writes ``build/crossings/results*.txt`` and the tables at the
end of this file.

We chose the crossings from the locked corners (``choose_crossings``):

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - supply, V
     - temperature, C
     - R and C
     - why
   * - ``ss_cold``
     - ss
     - 1.71
     - -40
     - high
     - slow and cold: highest thresholds at the lowest supply
   * - ``ff_hot``
     - ff
     - 1.71
     - 85
     - low
     - fast and hot at the low supply
   * - ``ss_rc_low``
     - ss
     - 1.71
     - 85
     - low
     - slow devices against low passives: the filter's zero at its highest (R C1 smallest) and the smallest MIM
       values, with slow devices
   * - ``ff_rc_high``
     - ff
     - 1.89
     - -40
     - high
     - fast devices against high passives: the VCO bands at their lowest and the RC delays at their longest, with
       fast devices

The kit's library has corners that set the passives apart from the transistors (``ll``, ``hh``, ``hl`` and ``lh``
carry tt devices), and its pieces can be combined freely: the transistor parameters
(``continuous/parameters_fet_*``), the poly and MIM parameters (``parameters_res_*``, ``parameters_cap_*``) and the
legacy resistor and capacitor models (``rescap/res_*__cap_*``). Resistors and capacitors move together in the sign-off
corners and in our crossings, as sign-off requires on this kit. The sign-off pairing already covers slow devices with
high passives (lowest VCO bands, longest RC delays) and fast devices with low ones, so the passive crossings pair them
the other way.

The model is also calibrated cold and held hot (review R5 and R7), for slow and fast devices:

- ``ss_hold``: calibrated at ``ss_cold``, held at the ss sign-off corner (1.71 V, 85 C, R and C high).
- ``ff_hold``: calibrated at the ff sign-off corner (1.89 V, -40 C), held at ``ff_hot``.

How the runs are made
---------------------

- Each deck gets the header that sign-off writes for a corner: the kit's pieces listed above for the crossing's
  transistor and passive corners, ``.option seed=1``, ``.temp`` and ``.param vdd``. The run folders get sign-off's
  ``.spiceinit`` settings too (``ngbehavior=hsa``, one thread).
- The cells are the xschem netlists of ``make netlists``, and the ILFD is the extraction of its drawn layout
  (``make layout``, then ``signoff extract signoff/sampling_clock.toml ilfd``, capacitance only). Benches that include
  the ILFD schematic (``benches/blocks/outbuf.sp``) get the extraction in its place. The model's block runs use the
  same extraction with its fingers merged, as the loop and model benches do.
- The block benches (``benches/blocks/*.sp``) carry their own corner lines. The script replaces the ``.lib`` call and
  the passive parameter files with the header, and sets the supply and temperature parameters. ``outbuf.sp`` and
  ``tspc.sp`` take ``vddc`` from the vddc bench at the same crossing. The vddc bench reads 1.504, 1.439 and 1.562 V at
  tt, ss and ff (scratch runs of the same script at the sign-off corners), close to the 1.5, 1.45 and 1.6 V those
  benches use there. ``benches/blocks/vddc.sp`` includes the netlist of another checkout by its absolute path, and
  the script takes this one's in its place.
- ``benches/ilfd.sp`` runs in its nominal form (no mismatch samples). It picks its VCO band from the supply, which
  would give ff at 1.71 V the ss band, so the script sets the band from the vco deck's ``lock_band`` at the same
  crossing. ``benches/window.sp`` still takes the fb level from the supply (1.50 V at 1.71 V).
- The model's parameters are fitted by ``blocks.fit`` at each crossing and at the ss and ff sign-off corners, and its
  loop figures come from ``model.loop_figures`` and ``model.judged_loop``. The held run calibrates with the cold
  parameters (``model.cold_start``, band and trim search as the logic runs them), then holds that band and trim in a
  ``model.Pll`` with the hot parameters and locks it. Its bandwidth and margin are taken at the held band's lock point
  with the pump current there. ``supply.sensitivities`` then gives the supply DJ at each crossing's lock point, with
  a longer settle of its edge run at ``ss_cold``.
- Three processes run at a time, each ngspice run on one thread. Every figure is the bench's own printed value, and a
  missing figure, a failed measure, a refusal or a non-zero exit is recorded as a failure.

The results come from three passes of ``make crossings``: the whole set (``results.txt``, started at ``71ca9db``; the
fit and held processes it started read the script as committed later, up to ``6e5a89e``, whose fit and held run are
the same), a second pass for the refitted model, the supply runs and the held runs (``results_extra.txt``,
``6e5a89e``), and a third for the refit's figures, its held run with the deck's lock range and the supply runs with a
longer settle (``results_refit.txt``, ``1e1dc599``), all on the circuits of ``33c647d``. The passes were started by
hand with the commands that ``make crossings`` now runs, after ``make netlists layout`` and the extraction. Every
figure is from the schematic blocks with the extracted ILFD, or from the model fitted to them where the bench is
``model``, ``supply`` or ``hold``. The three passes took 212.3, 25.3 and 5.7 CPU-minutes on a shared machine, and the
scratch runs named below about 10 more.

Results against the rows
------------------------

These runs were made on the circuits of ``33c647d`` and have not been repeated on the present ones. The output
buffers and the trim ladder (``0b2dfb3``, ``3e82f99``) and the ILFD's finger counts (``e4c8caa``) changed after them,
so the figures in this file do not describe the present design.

Rows of the specification and of the project that the shortest benches print. The ILFD rows are the nominal run; its
mismatch rows were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ``ss_cold``
     - ``ff_hot``
     - ``ss_rc_low``
     - ``ff_rc_high``
   * - ``vco_low`` (at most 1.41 GHz)
     - 1.218
     - 1.331
     - 1.337
     - 1.214
   * - ``vco_high`` (at least 1.47 GHz)
     - 1.512
     - 1.616
     - 1.627
     - 1.509
   * - ``vco_overlap`` (at least 0 MHz)
     - 25.2
     - 29.3
     - 29.7
     - 26.5
   * - ``vco_start`` (at most 1.4 us)
     - 0.299
     - 0.190
     - 0.150
     - 0.311
   * - ``quadrature_corners`` (at most 3 deg)
     - 0.136
     - 0.039
     - 0.063
     - 0.125
   * - ``duty`` (at most 2 %)
     - 0.83
     - 0.45
     - 0.91
     - 0.84
   * - ``trim_direction`` (at least 1 MHz)
     - 25.1
     - 30.9
     - 17.5
     - 36.5
   * - ``trim_reach`` (codes 1 to 14)
     - **15, missed**
     - 4
     - 9
     - 7
   * - ``phase_window_delay`` (0.7 to 1.4 ns)
     - **1.450, missed**
     - 0.841
     - 0.955
     - 1.101
   * - ``bandwidth`` (1 to 3 MHz, model)
     - **no figure** (lock point 1.742)
     - 1.213
     - **0.654, missed** (1.260 to 1.517 without the 1 mV segment)
     - 1.180 (fit with the longer start run)
   * - ``phase_margin`` (at least 50 deg, model)
     - **no figure** (lock point 55.35)
     - 55.09
     - **46.66, missed** (53.5 or more without it)
     - 58.36 (the same fit)
   * - ``lock_time`` (at most 40 us, model)
     - **no figure**
     - 35.49
     - 35.71
     - 35.78 (the same fit)
   * - ``supply_dj`` (at most 10 ps pp, model)
     - 4.50 (300 ns settle)
     - 9.09
     - 8.78
     - 3.05

The fits at the two sign-off corners reproduce the figures of the README (ss 1.161 MHz and 58.76 deg, ff 1.084 MHz
and 54.19 deg, Icp R 1.008 and 1.017), which checks the header and the cells.

Calibrated cold, held hot
-------------------------

.. list-table::
   :header-rows: 1

   * - run
     - cold band, trim, ``vctrl``
     - held ``vctrl``, V (0.4 to 1.4)
     - bandwidth, MHz
     - margin, deg
     - Icp R relative to nominal
   * - ``ff_hold`` (ff, -40 C and 1.89 V to 85 C and 1.71 V)
     - 4, 4, 0.858 V
     - 0.8745
     - 1.428
     - 55.29
     - 1.026
   * - ``ss_hold_deck_lock`` (ss, -40 C to 85 C, 1.71 V, deck's lock range)
     - 1, 15, 1.005 V
     - 1.0985
     - 1.322
     - 59.66
     - 1.008

At both the held band is the hot corner's own lock band, so a part calibrated cold keeps its lock band hot. At ss the
lock point moves 93 mV, against the 0.19 V that the plan's review feared without knee tracking. The bias bench's
``knee_error_mv`` at ss with high passives (both temperatures, the same deck for ``ss_cold`` and the sign-off ss) is
92.9 mV, over the 80 mV that the review's fix aims at, and the held run shows the same 93 mV.

The first ss held run (``ss_hold``) failed: the cold calibration did not lock within 8 windows after ``loop_en``. The
fit's two-step bisection of the ILFD's lock range leaves its top at 1.44 GHz at ``ss_cold`` (it locked at 1.44 GHz
and not at 1.88 GHz), so the model's ring sits at the edge of its lock range at the lock point. The ilfd deck at the
same crossing locks up to 1.7175 GHz. ``ss_hold_deck_lock`` is the same held run with the cold lock range's top taken
from the deck (the third pass, ``--deck-lock ss_hold``).

Misses and failures
-------------------

Every one below is listed in the generated tables too. The notes give causes and proposed fixes. No circuit was
changed.

- ``trim_reach`` at ``ss_cold``: the ring reaches only 663 MHz at code 15, so the trim ends on code 15. The ILFD still
  locks, and its lock range covers the VCO's bands there, but the top of that range (1.7175 GHz) is under the plan's
  2.04 GHz. ``vddc`` is 1.361 V at this crossing. ``doc/design_notes/ilfd-trim-reach-cold.md``.
- ``lock_high_ghz`` under the plan's 2.04 GHz at ``ss_rc_low`` too (1.995 GHz), the same search grid as at the ss
  sign-off corner at the time (see "Changes after the runs").
- ``phase_window_delay`` at ``ss_cold``: 1.450 ns, and 1.485 ns with the fb level at the vddc bench's 1.361 V
  (scratch run). ``doc/design_notes/window-cold-slow-delay.md``.
- ``bandwidth`` and ``phase_margin`` at ``ss_rc_low``: set by a 1 mV segment of the fitted tuning curve, a fault of
  the model's range gains and not of the loop. The same kind of segment (2 mV, falling) stops the figures of the
  ``ss_cold`` fit (``model_figures`` in the tables). ``doc/design_notes/model-range-gain-short-segment.md``.
- The model fit stopped at ``ss_cold`` and ``ff_rc_high`` because its 320 ns VCO start run ends too soon there. Both
  were refitted with a 640 ns start run (``model_long_start``). ``doc/design_notes/model-fit-start-cold.md``.
- The supply runs at ``ss_cold`` refused their run: an output delay still drifts 4.34 ps a ripple period after the
  40 ns settle, against 2 ps. With the edge run settled for 300 ns (``supply_long_settle``, the third pass) they give
  4.50 ps pp, of which 3.23 ps is the outputs' own edge modulation and 1.26 ps the VCO's (pushing 5.8 MHz/V). Same
  note.
- ``benches/blocks/tspc.sp`` at ``ss_cold`` (``vddc`` 1.361 V): the chain divides by 16 at 720 MHz from every forced
  state and at 300 MHz, but miscounts at 1.0 GHz, the first step of its highest-frequency search, so ``fmax_ghz`` is
  printed as 0 and its failed measures are recorded as failures. Scratch runs with finer steps give 0.95 GHz at
  1.361 V and at least 1.0 GHz at 1.42 V, against 2.0 GHz at every other crossing. ``doc/design_notes/tspc-cold-fmax.md``.
- The pump's dummy node (``benches/blocks/cp.sp``, plan 20 mV, already in ``signoff/pending`` as
  ``cp_dummy_tracking``) is 39.5, 54.3, 37.2 and 34.0 mV from ``vctrl`` at ``ss_cold``, ``ff_hot``, ``ss_rc_low`` and
  ``ff_rc_high``. At ``ff_hot`` the worst is a 5 ns DN-only pulse at 0.4 V, and it is still 50.7 mV at 0.6 V.
  ``doc/design_notes/cp-dummy-crossings.md``.

Changes after the runs
----------------------

Two faults of the benches that the crossings showed were mended afterwards. Neither was rerun at the crossings.

- The model's range gains now take the slope of tuning segments at least 15 mV long, merging closer readings
  (``spread_points`` in ``sampling_clock/model.py``). Judged again with that code, the fitted parameters of the
  crossing runs above give (model, no new simulation):

  .. list-table::
     :header-rows: 1

     * - fit
       - ``bandwidth``, MHz (1 to 3)
       - range, MHz
       - ``phase_margin``, deg (at least 50)
     * - ``ss_cold`` (``model_long_start``)
       - 1.051
       - 1.051 to 1.767
       - 55.14
     * - ``ff_hot``
       - 1.245
       - 1.245 to 1.428
       - 55.17
     * - ``ss_rc_low``
       - 1.260
       - 1.260 to 1.517
       - 53.53
     * - ``ff_rc_high`` (``model_long_start``)
       - 1.180
       - 1.180 to 1.839
       - 58.36
     * - ss sign-off corner
       - 1.161
       - 1.161 to 1.472
       - 58.76
     * - ff sign-off corner
       - 1.168
       - 1.168 to 1.592
       - 54.73

- The ilfd bench's high lock search now tries 2.04 GHz before it bisects (``doc/design_notes/ilfd-dac-range.md``),
  so the ``ss_rc_low`` figure of 1.995 GHz above came from the older search.
- The model now judges each gain of the lock range with the varactor capacitance read over the same segment, and the
  fit holds the lock run's lowest point for 60 ns instead of 30. Only the ``ss_cold`` fit was rerun with that code
  (``python3 -m sampling_clock.crossings model ss_cold --start-run 6.4e-7``, model): its judged ``bandwidth`` is
  0.966 MHz, below 1, at the lowest segment of the range (54.8 MHz/V, 3.40 pF), and ``phase_margin`` 55.03 degrees.
  This figure takes the segment's mean gain. The tuning curve flattens toward the segment's low end, and a part
  calibrated at ss 85 C on band 0 (``doc/pll_ctrl.rst``) and cooled locks there, where the gain is lower and the
  bandwidth misses 1 MHz by more than this figure shows. That case was not run: only calibrated cold, held hot was.
  Its lock time was not judged, because the fit's ILFD lock range ends at 1.44 GHz.
  ``doc/design_notes/model-range-varactor-capacitance.md``.

Other figures against the plan
------------------------------

These have no row. They are given because they moved at the crossings.

- VCO gain at the lock point: 98.8 MHz/V at ``ss_cold`` and 93.6 at ``ff_rc_high`` (plan 80 +-20 %, so 96 at most),
  77.2 and 74.3 at the hot crossings. The loop figures above carry these gains.
- VCO pushing: -28.1 MHz/V at ``ff_hot`` and -26.6 at ``ss_rc_low`` (vco deck), against the plan's 15. The model's
  supply runs read 34.3 and 30.7 MHz/V there, and the supply DJ is 9.09 and 8.78 ps pp, of which 7.41 and 6.59 ps is
  the VCO's part. Both crossings have low resistors, and the pushing is 4.6 and -5.1 MHz/V at the two with high ones.
- ``vddc``: 1.361 V at ``ss_cold`` under the bench's 6 mA load, 1.485, 1.439 and 1.563 V at the others. The rejection
  at 10 MHz is 21.2 to 23.0 dB (plan 20) and it settles in 2.6 to 3.4 us (4.0 us wait).
- Bias: Icp R relative to typical 0.965 to 1.054 (plan within 10 %). The tail current takes 3.40 and 3.10 us to come
  within 1 % after ``vco_en`` at ``ss_cold`` and ``ff_rc_high``, against 0.37 us at the hot crossings.
- Output buffer (``outbuf.sp``): delay 537 ps and duty error 1.44 % at ``ss_cold``, with a ``vddc`` sensitivity of
  -1468 ps/V on the falling edge (-364 to -647 at the others). At ``ff_hot`` the idle current from VDD is 30.3 uA.
- PFD reset pulse 298 to 479 ps and output skew within 49 ps. Varactor slice capacitance 228 to 522 fF.

What was not run
----------------

- The mismatch samples of the ilfd and window benches, and the transistor loop, at the crossings.
- The model's judged lock time at ``ss_cold`` (the fit stopped on the short segment in that pass). Its bandwidth and
  margin, judged afterwards from the same fit, are under "Changes after the runs".
- Crossings with resistors and capacitors apart from each other (``hl``, ``lh``), which sign-off does not allow on
  this kit.

.. Everything below this line is generated by python3 -m sampling_clock.crossings table. Do not edit.

Generated tables
----------------

Written by ``python3 -m sampling_clock.crossings table`` from ``build/crossings/results.txt``, ``build/crossings/results_extra.txt``, ``build/crossings/results_refit.txt`` (commit 71ca9db to 6e5a89e, 6e5a89e and 1e1dc599), a later file's run taking the place of an earlier one's. Figures are as printed by each bench. A judged figure carries its limit and verdict. CPU seconds are those of the bench's processes on a shared machine.

``vco``
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``f_high_ghz``
     - 1.5121 (met, at least 1.47 (vco_high))
     - 1.627 (met, at least 1.47 (vco_high))
     - 1.6156 (met, at least 1.47 (vco_high))
     - 1.5093 (met, at least 1.47 (vco_high))
   * - ``f_low_ghz``
     - 1.218 (met, at most 1.41 (vco_low))
     - 1.3374 (met, at most 1.41 (vco_low))
     - 1.3309 (met, at most 1.41 (vco_low))
     - 1.2141 (met, at most 1.41 (vco_low))
   * - ``kvco_mhz_per_v``
     - 98.799
     - 74.286
     - 77.212
     - 93.611
   * - ``lock_band``
     - 1
     - 4
     - 4
     - 1
   * - ``lock_vctrl_v``
     - 1.0249
     - 0.83982
     - 0.9088
     - 1.0242
   * - ``offset_pickup_pct``
     - 0.6806
     - 0.7544
     - 0.7586
     - 0.6666
   * - ``overlap_mhz``
     - 25.161 (met, at least 0 (vco_overlap))
     - 29.68 (met, at least 0 (vco_overlap))
     - 29.332 (met, at least 0 (vco_overlap))
     - 26.471 (met, at least 0 (vco_overlap))
   * - ``pickafter``
     - 1.2907
     - 1.0966
     - 0.8813
     - 1.0821
   * - ``pickbefore``
     - 1.2906
     - 1.0965
     - 0.88114
     - 1.082
   * - ``pushing_mhz_per_v``
     - 4.5674
     - -26.593
     - -28.074
     - -5.0975
   * - ``qmean``
     - -1.5859e-13
     - -1.1845e-13
     - -1.1097e-13
     - -9.1477e-14
   * - ``start_us``
     - 0.29949 (met, at most 1.4 (vco_start))
     - 0.15014 (met, at most 1.4 (vco_start))
     - 0.18994 (met, at most 1.4 (vco_start))
     - 0.31085 (met, at most 1.4 (vco_start))
   * - ``tgrow``
     - 2.4193e-07
     - 1.6314e-07
     - 1.8231e-07
     - 2.4378e-07
   * - ``tsc``
     - 2.3914e-06
     - 2.3922e-06
     - 2.3921e-06
     - 2.3917e-06
   * - ``tstarta``
     - 1.6326e-06
     - 1.6335e-06
     - 1.6327e-06
     - 1.6345e-06
   * - ``tstartb``
     - 1.6395e-06
     - 1.6405e-06
     - 1.6396e-06
     - 1.6414e-06
   * - ``vctrl_cap_pf``
     - 2.4148
     - 2.7784
     - 2.3859
     - 2.1311
   * - status
     - ran
     - ran
     - ran
     - ran
   * - failures
     - none
     - none
     - none
     - none
   * - CPU s
     - 1336
     - 1359
     - 1402
     - 1182

``ilfd``
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``duty_error_pct``
     - 0.826 (met, at most 2 (duty))
     - 0.9084 (met, at most 2 (duty))
     - 0.4491 (met, at most 2 (duty))
     - 0.8414 (met, at most 2 (duty))
   * - ``lock_high_ghz``
     - 1.7175 (miss, at least 2.04 (plan: lock range to 2.04 GHz))
     - 1.995 (miss, at least 2.04 (plan: lock range to 2.04 GHz))
     - 2.6425 (met, at least 2.04 (plan: lock range to 2.04 GHz))
     - 2.735 (met, at least 2.04 (plan: lock range to 2.04 GHz))
   * - ``lock_low_below_ghz``
     - 0.4
     - 0.4
     - 0.4
     - 0.4
   * - ``quad_error_deg``
     - 0.1361 (met, at most 3 (quadrature_corners))
     - 0.0631 (met, at most 3 (quadrature_corners))
     - 0.0394 (met, at most 3 (quadrature_corners))
     - 0.1248 (met, at most 3 (quadrature_corners))
   * - ``ring_mhz_c0``
     - 180.96
     - 380.59
     - 536.27
     - 435.6
   * - ``ring_mhz_c1``
     - 206.04
     - 418.31
     - 577.58
     - 472.08
   * - ``ring_mhz_c10``
     - 513.2
     - 754.48
     - 968.49
     - 862.41
   * - ``ring_mhz_c11``
     - 547.27
     - 787.46
     - 1008.7
     - 906.62
   * - ``ring_mhz_c12``
     - 579.21
     - 813.84
     - 1045.5
     - 952.84
   * - ``ring_mhz_c13``
     - 606.47
     - 840.23
     - 1080.9
     - 994.56
   * - ``ring_mhz_c14``
     - 636.76
     - 866.84
     - 1117.7
     - 1040.3
   * - ``ring_mhz_c15``
     - 663.23
     - 890.23
     - 1151
     - 1083.4
   * - ``ring_mhz_c2``
     - 236.97
     - 460.09
     - 623.44
     - 512.78
   * - ``ring_mhz_c3``
     - 271.49
     - 504.48
     - 670.38
     - 554.21
   * - ``ring_mhz_c4``
     - 304.23
     - 540.58
     - 713.87
     - 597.41
   * - ``ring_mhz_c5``
     - 338.94
     - 582.41
     - 759.2
     - 639.02
   * - ``ring_mhz_c6``
     - 380.74
     - 626.35
     - 808.24
     - 686.62
   * - ``ring_mhz_c7``
     - 421.35
     - 668.7
     - 855.66
     - 732.94
   * - ``ring_mhz_c8``
     - 448.8
     - 686.2
     - 886.52
     - 775.3
   * - ``ring_mhz_c9``
     - 478.86
     - 719.94
     - 926.54
     - 816.83
   * - ``trim_code``
     - 15 (miss, 1 to 14 (trim_reach))
     - 9 (met, 1 to 14 (trim_reach))
     - 4 (met, 1 to 14 (trim_reach))
     - 7 (met, 1 to 14 (trim_reach))
   * - ``trim_step_min_mhz``
     - 25.074 (met, at least 1 (trim_direction))
     - 17.503 (met, at least 1 (trim_direction))
     - 30.868 (met, at least 1 (trim_direction))
     - 36.477 (met, at least 1 (trim_direction))
   * - ``vco_common_v``
     - 0.60505
     - 0.67164
     - 0.63175
     - 0.5418
   * - ``vco_ghz``
     - 1.4339
     - 1.4522
     - 1.4437
     - 1.431
   * - ``vco_locked``
     - 1
     - 1
     - 1
     - 1
   * - ``vco_swing_v``
     - 0.52922
     - 0.59047
     - 0.58112
     - 0.46144
   * - status
     - ran
     - ran
     - ran
     - ran
   * - failures
     - none
     - none
     - none
     - none
   * - CPU s
     - 424
     - 455
     - 450
     - 498

``window``
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``current_ua``
     - 23.61
     - 21.553
     - 21.861
     - 26.342
   * - ``delay_ns``
     - 1.4496 (miss, 0.7 to 1.4 (phase_window_delay))
     - 0.95482 (met, 0.7 to 1.4 (phase_window_delay))
     - 0.84095 (met, 0.7 to 1.4 (phase_window_delay))
     - 1.1011 (met, 0.7 to 1.4 (phase_window_delay))
   * - ``fb_delay_ns``
     - 1.4496
     - 0.95482
     - 0.84095
     - 1.1011
   * - ``icell``
     - 2.361e-05
     - 2.1553e-05
     - 2.1861e-05
     - 2.6342e-05
   * - ``iquiet``
     - 2.7353e-08
     - 5.6982e-09
     - 1.5642e-07
     - 2.9554e-08
   * - ``ref_delay_ns``
     - 1.4232
     - 0.93948
     - 0.83939
     - 1.0992
   * - ``supply_ps_per_10mv``
     - -14.884
     - -7.6911
     - -6.2484
     - -8.1982
   * - ``window_skew_ps``
     - -26.438
     - -15.339
     - -1.5609
     - -1.864
   * - status
     - ran
     - ran
     - ran
     - ran
   * - failures
     - none
     - none
     - none
     - none
   * - CPU s
     - 8
     - 8
     - 7
     - 9

``vddc``
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``failed``
     - 0
     - 0
     - 0
     - 0
   * - ``gate_drop_mv``
     - 26.516
     - 28.486
     - 29.381
     - 30.232
   * - ``rejection_db``
     - 23.009 (met, at least 20 (plan: 20 dB at 10 MHz (R2)))
     - 22.133 (met, at least 20 (plan: 20 dB at 10 MHz (R2)))
     - 21.242 (met, at least 20 (plan: 20 dB at 10 MHz (R2)))
     - 22.429 (met, at least 20 (plan: 20 dB at 10 MHz (R2)))
   * - ``ripple720_mv``
     - 6.2033
     - 6.2717
     - 6.249
     - 6.1455
   * - ``sat_margin_mv``
     - 281.65
     - 162.34
     - 116.24
     - 257.19
   * - ``vddc_dc_v``
     - 1.3606
     - 1.439
     - 1.4847
     - 1.5627
   * - ``vddc_end``
     - 1.3612
     - 1.4398
     - 1.4855
     - 1.5635
   * - ``vddc_settle_us``
     - 3.3452 (met, at most 4 (plan: settled within the 4.0 us wait))
     - 2.5952 (met, at most 4 (plan: settled within the 4.0 us wait))
     - 2.6674 (met, at most 4 (plan: settled within the 4.0 us wait))
     - 3.448 (met, at most 4 (plan: settled within the 4.0 us wait))
   * - ``vddc_v``
     - 1.3605
     - 1.4389
     - 1.4846
     - 1.5626
   * - status
     - ran
     - ran
     - ran
     - ran
   * - failures
     - none
     - none
     - none
     - none
   * - CPU s
     - 27
     - 18
     - 26
     - 17

``bias``
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``failed``
     - 0
     - 0
     - 0
     - 0
   * - ``icp_end``
     - 4.6509e-05
     - 6.1198e-05
     - 5.6141e-05
     - 4.3162e-05
   * - ``icp_r_cold_rel``
     - 1.0073
     - 1.0423
     - 0.98391
     - 0.96463
   * - ``icp_r_hot_rel``
     - 1.0055
     - 1.0535
     - 0.99735
     - 0.9573
   * - ``icp_r_rel``
     - 1.0073 (met, 0.9 to 1.1 (plan: Icp R within 10 % of typical (R7)))
     - 1.0535 (met, 0.9 to 1.1 (plan: Icp R within 10 % of typical (R7)))
     - 0.99735 (met, 0.9 to 1.1 (plan: Icp R within 10 % of typical (R7)))
     - 0.96463 (met, 0.9 to 1.1 (plan: Icp R within 10 % of typical (R7)))
   * - ``icp_ripple_pct``
     - 0.15862
     - 0.1542
     - 0.11922
     - 0.14794
   * - ``icp_slow``
     - 4.6503e-05
     - 6.1195e-05
     - 5.6137e-05
     - 4.3158e-05
   * - ``icp_ua``
     - 46.511
     - 61.198
     - 56.141
     - 43.163
   * - ``knee_error_mv``
     - 92.867
     - 79.18
     - 67.014
     - 79.804
   * - ``power_uw``
     - 583.03
     - 812.95
     - 752.24
     - 600.37
   * - ``preset_end``
     - 0.90127
     - 0.93729
     - 0.88717
     - 0.85479
   * - ``preset_fall_us``
     - 8.6879
     - 5.6716
     - 6.0302
     - 9.1265
   * - ``preset_rise_us``
     - 10.208
     - 6.8534
     - 6.9824
     - 10.334
   * - ``start_fast_us``
     - 0.25019
     - 0.22662
     - 0.18529
     - 0.18163
   * - ``start_slow_rel``
     - 0.99985
     - 0.99994
     - 0.99994
     - 0.99991
   * - ``start_slow_vdd_v``
     - 1.4973
     - 1.6262
     - 1.5685
     - 1.6462
   * - ``t_start``
     - 4.378e-05
     - 4.7549e-05
     - 4.5863e-05
     - 4.355e-05
   * - ``tail_end``
     - 0.0021855
     - 0.0041875
     - 0.0039893
     - 0.0021832
   * - ``tail_ma``
     - 2.1924
     - 4.1876
     - 3.9893
     - 2.189
   * - ``tail_ripple_pct``
     - 0.26662
     - 0.59201
     - 0.5197
     - 0.1791
   * - ``vpreset_ripple_mv``
     - 0.14835
     - 0.54015
     - 0.22708
     - 0.10686
   * - ``vpreset_v``
     - 0.89982
     - 0.93723
     - 0.88708
     - 0.85284
   * - ``vt_drift_mv``
     - 158.89
     - 158.89
     - 172.31
     - 177.52
   * - ``vtail_ripple_mv``
     - 0.27324
     - 0.55212
     - 0.49742
     - 0.22176
   * - ``vtail_settle_ns``
     - 3404.7
     - 366.07
     - 377.18
     - 3097.2
   * - ``vtail_v``
     - 0.34073
     - 0.34926
     - 0.39489
     - 0.55121
   * - ``vvar1_v``
     - 0.71003
     - 0.49321
     - 0.30834
     - 0.52591
   * - ``vvar2_v``
     - 0.99972
     - 0.7941
     - 0.5933
     - 0.80296
   * - ``vvar3_v``
     - 1.2906
     - 1.0965
     - 0.88114
     - 1.082
   * - ``vvar_ripple_mv``
     - 0.17209
     - 0.12
     - 0.084084
     - 0.1225
   * - status
     - ran
     - ran
     - ran
     - ran
   * - failures
     - none
     - none
     - none
     - none
   * - CPU s
     - 15
     - 17
     - 15
     - 15

``cp``
~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``dummy_dn_mv``
     - 39.471
     - 32.581
     - 54.294
     - 33.967
   * - ``dummy_error_mv``
     - 39.471 (miss, at most 20 (plan: dummy within 20 mV of vctrl (T9)))
     - 37.163 (miss, at most 20 (plan: dummy within 20 mV of vctrl (T9)))
     - 54.294 (miss, at most 20 (plan: dummy within 20 mV of vctrl (T9)))
     - 33.967 (miss, at most 20 (plan: dummy within 20 mV of vctrl (T9)))
   * - ``dummy_up_mv``
     - 32.118
     - 37.163
     - 29.997
     - 26.262
   * - ``icp_dn_ua``
     - 488.93
     - 503.43
     - 511.19
     - 506.64
   * - ``icp_up_ua``
     - 485.85
     - 500.02
     - 507.98
     - 504.36
   * - ``idn``
     - -0.00046901
     - -0.00047892
     - -0.00048817
     - -0.00049279
   * - ``iup``
     - 0.00046681
     - 0.00047596
     - 0.00048343
     - 0.00049038
   * - ``mismatch_pct``
     - 0.65565
     - 0.67971
     - 0.97685
     - 0.49011
   * - ``overlap_charge_fc``
     - 6.1654
     - 0.060166
     - -3.8138
     - -8.8627
   * - ``pdd``
     - -0.00075442
     - -0.00077798
     - -0.00079097
     - -0.00078251
   * - ``power_mw``
     - 1.29
     - 1.3303
     - 1.3525
     - 1.4789
   * - ``preset_error_mv``
     - -0.0015
     - -0.0032
     - -0.0028
     - -0.0008
   * - ``qcycle``
     - 1.2331e-14
     - 1.2033e-16
     - -7.6276e-15
     - -1.7725e-14
   * - ``vhold``
     - 0.9
     - 0.9
     - 0.9
     - 0.9
   * - ``vsup``
     - 1.71
     - 1.71
     - 1.71
     - 1.89
   * - status
     - ran
     - ran
     - ran
     - ran
   * - failures
     - none
     - none
     - none
     - none
   * - CPU s
     - 163
     - 138
     - 157
     - 141

``pfd``
~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``dn_skew_ps``
     - -48.95
     - -31.07
     - -21.25
     - -14.59
   * - ``filter_pf``
     - 69.026
     - 54.403
     - 54.403
     - 69.026
   * - ``gain_large_ua_per_ns``
     - 22.038
     - 22.607
     - 22.967
     - 22.854
   * - ``gain_ratio``
     - 1.0043
     - 1.0467
     - 1.073
     - 1.0643
   * - ``gain_small_ua_per_ns``
     - 22.132
     - 23.664
     - 24.644
     - 24.324
   * - ``held_output_v``
     - 1.149e-05
     - 1.1383e-05
     - 6.7466e-05
     - 1.427e-05
   * - ``ipfd``
     - -5.8081e-05
     - -6.1266e-05
     - -6.4221e-05
     - -6.55e-05
   * - ``linearity_error_pct``
     - 0.44905
     - 0.98619
     - 0.85658
     - 0.42836
   * - ``offset_ps``
     - -39.327
     - -48.413
     - -21.737
     - -24.612
   * - ``offset_ua``
     - -0.86669
     - -1.0945
     - -0.49922
     - -0.56248
   * - ``pfd_power_mw``
     - 0.099319
     - 0.10476
     - 0.10982
     - 0.1238
   * - ``q``
     - 8.176e-14
     - 8.0956e-14
     - 9.4083e-14
     - 9.0982e-14
   * - ``reset_pulse_ps``
     - 464.74
     - 478.97
     - 365.04
     - 298.34
   * - ``slope_ratio``
     - 0.91429
     - 0.81368
     - 0.81521
     - 0.88883
   * - ``slope_v_per_us``
     - 0.048037
     - 0.053504
     - 0.062296
     - 0.051967
   * - ``slope_vs_ideal``
     - 0.74752
     - 0.65872
     - 0.76697
     - 0.80868
   * - ``t1``
     - 2.7735e-08
     - 2.7747e-08
     - 2.7639e-08
     - 2.7566e-08
   * - ``t2``
     - 2.8199e-08
     - 2.8226e-08
     - 2.8004e-08
     - 2.7865e-08
   * - ``t3``
     - 2.7689e-08
     - 2.7725e-08
     - 2.7626e-08
     - 2.7559e-08
   * - ``t4``
     - 2.7667e-08
     - 2.7695e-08
     - 2.7601e-08
     - 2.7543e-08
   * - ``t5``
     - 2.7716e-08
     - 2.7727e-08
     - 2.7622e-08
     - 2.7558e-08
   * - ``up_skew_ps``
     - -45.83
     - -21.89
     - -12.5
     - -7.64
   * - ``v12``
     - 0.92217
     - 0.91842
     - 0.92188
     - 0.92415
   * - ``v2``
     - 0.9115
     - 0.90653
     - 0.90803
     - 0.9126
   * - ``valid``
     - 2.7916e-08
     - 2.7926e-08
     - 2.782e-08
     - 2.7755e-08
   * - ``vsup``
     - 1.71
     - 1.71
     - 1.71
     - 1.89
   * - status
     - ran
     - ran
     - ran
     - ran
   * - failures
     - none
     - none
     - none
     - none
   * - CPU s
     - 252
     - 245
     - 243
     - 290

``outbuf``
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``delay_ps``
     - 537.06
     - 431.3
     - 319.35
     - 277.75
   * - ``delay_vdd_fall_ps_per_v``
     - 116.77
     - 68.53
     - 44.66
     - 37.8
   * - ``delay_vdd_rise_ps_per_v``
     - -105.89
     - -86.18
     - -67.51
     - -54.08
   * - ``delay_vddc_fall_ps_per_v``
     - -1467.5
     - -647.13
     - -363.7
     - -357.56
   * - ``delay_vddc_rise_ps_per_v``
     - -1141.1
     - -480.32
     - -269.93
     - -280.66
   * - ``duty_error_pct``
     - 1.4425
     - 1.3245
     - 0.17631
     - 0.69306
   * - ``fall_ps``
     - 58.37
     - 48.447
     - 37.464
     - 32.26
   * - ``i_vdd``
     - -0.0014117
     - -0.0014547
     - -0.0015322
     - -0.0015727
   * - ``i_vddc``
     - -0.0010563
     - -0.0012506
     - -0.0013713
     - -0.0013429
   * - ``idle_vdd_na``
     - 5.384
     - 1718.6
     - 30274
     - 586.07
   * - ``power_mw``
     - 1.9258
     - 2.1435
     - 2.3282
     - 2.5356
   * - ``ring_duty_pct``
     - 48.428
     - 54.974
     - 55.612
     - 51.567
   * - ``rise_ps``
     - 46.287
     - 45.409
     - 43.051
     - 37.344
   * - ``t_edge``
     - 1.9645e-08
     - 1.9545e-08
     - 1.9503e-08
     - 1.9554e-08
   * - status
     - ran
     - ran
     - ran
     - ran
   * - failures
     - none
     - none
     - none
     - none
   * - CPU s
     - 231
     - 221
     - 238
     - 217

``tspc``
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``chain_power_uw``
     - 29.421
     - 35.372
     - 37.676
     - 39.456
   * - ``fmax_ghz``
     - 0
     - 2
     - 2
     - 2
   * - ``i_div``
     - -2.1617e-05
     - -2.4581e-05
     - -2.5371e-05
     - -2.5243e-05
   * - ``i_tap``
     - -1.3428e-05
     - -1.5562e-05
     - -1.6971e-05
     - -1.6368e-05
   * - ``q_rise``
     - -9.8063e-15
     - -1.1626e-14
     - -1.2763e-14
     - -1.2966e-14
   * - ``ratio``
     - 16
     - 16
     - 16
     - 15.999
   * - ``slow_ok``
     - 1
     - 1
     - 1
     - 1
   * - ``states_dividing``
     - 3
     - 3
     - 3
     - 3
   * - ``t_from``
     - 9.0488e-08
     - 6.7833e-08
     - 6.7432e-08
     - 8.9625e-08
   * - ``t_to``
     - 1.7938e-07
     - 1.5672e-07
     - 1.5632e-07
     - 1.7851e-07
   * - ``tap_cin_ff``
     - 2.2516
     - 2.5247
     - 2.6859
     - 2.5923
   * - ``tap_power_uw``
     - 18.276
     - 22.394
     - 25.202
     - 25.583
   * - status
     - failed
     - ran
     - ran
     - ran
   * - failures
     - Error: measure  p0  trig(TARG) : out of interval; meas tran p0 trig v(fb0) val=0.6805 rise=4 targ v(fb0) val=0.6805 rise=8 failed!; Error: measure  p1  trig(TARG) : out of interval; meas tran p1 trig v(fb1) val=0.6805 rise=4 targ v(fb1) val=0.6805 rise=8 failed!; Error: measure  p2  trig(TARG) : out of interval; meas tran p2 trig v(fb2) val=0.6805 rise=4 targ v(fb2) val=0.6805 rise=8 failed!; Error: measure  p3  trig(TARG) : out of interval; meas tran p3 trig v(fb3) val=0.6805 rise=4 targ v(fb3) val=0.6805 rise=8 failed!
     - none
     - none
     - none
   * - CPU s
     - 91
     - 128
     - 130
     - 140

``vco_slice``
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``c_max_ff``
     - 513.49
     - 481.15
     - 483.48
     - 521.84
   * - ``c_min_ff``
     - 236.89
     - 230.19
     - 228.06
     - 230.26
   * - ``charge``
     - 8.3725e-12
     - 8.1357e-12
     - 8.0605e-12
     - 8.1381e-12
   * - status
     - ran
     - ran
     - ran
     - ran
   * - failures
     - none
     - none
     - none
     - none
   * - CPU s
     - 80
     - 105
     - 96
     - 110

``model``
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff
     - ss
     - ff_rc_high
   * - ``bandwidth_high_gain_mhz``
     -
     - 1.517
     - 1.4278
     - 1.6004
     - 1.4716
     -
   * - ``bandwidth_lock_mhz``
     -
     - 1.3882
     - 1.4278
     - 1.5303
     - 1.3221
     -
   * - ``bandwidth_low_gain_mhz``
     -
     - 0.65371
     - 1.2127
     - 1.0843
     - 1.1613
     -
   * - ``bandwidth_mhz``
     -
     - 0.65371 (miss, 1 to 3 (bandwidth))
     - 1.2127 (met, 1 to 3 (bandwidth))
     - 1.0843 (met, 1 to 3 (bandwidth))
     - 1.1613 (met, 1 to 3 (bandwidth))
     -
   * - ``c2_pf``
     -
     - 3.5445
     - 3.1955
     - 2.9916
     - 3.0281
     -
   * - ``cal_band``
     -
     - 4
     - 4
     - 4
     - 1
     -
   * - ``cal_trim``
     -
     - 8
     - 4
     - 4
     - 11
     -
   * - ``cal_vctrl_v``
     -
     - 0.80747
     - 0.87432
     - 0.8582
     - 1.0983
     -
   * - ``icp_r_relative``
     -
     - 1.0694 (met, 0.9 to 1.1 (plan: Icp R within 10 % of nominal (R7)))
     - 1.0261 (met, 0.9 to 1.1 (plan: Icp R within 10 % of nominal (R7)))
     - 1.0172 (met, 0.9 to 1.1 (plan: Icp R within 10 % of nominal (R7)))
     - 1.0082 (met, 0.9 to 1.1 (plan: Icp R within 10 % of nominal (R7)))
     -
   * - ``icp_ua``
     -
     - 616.61
     - 573.43
     - 600.63
     - 437.01
     -
   * - ``kvco_mhz_per_v``
     -
     - 72.32
     - 77.304
     - 83.389
     - 74.335
     -
   * - ``lock_band``
     -
     - 4
     - 4
     - 4
     - 1
     -
   * - ``lock_range_high_v``
     -
     - 1.1358
     - 1.0967
     - 1.062
     - 1.1438
     -
   * - ``lock_range_low_v``
     -
     - 0.73425
     - 0.691
     - 0.70225
     - 0.65775
     -
   * - ``lock_time_us``
     -
     - 35.711 (met, at most 40 (lock_time))
     - 35.489 (met, at most 40 (lock_time))
     - 35.511 (met, at most 40 (lock_time))
     - 35.689 (met, at most 40 (lock_time))
     -
   * - ``lock_trim``
     -
     - 9
     - 4
     - 4
     - 11
     -
   * - ``phase_margin_deg``
     -
     - 46.656 (miss, at least 50 (phase_margin))
     - 55.092 (met, at least 50 (phase_margin))
     - 54.193 (met, at least 50 (phase_margin))
     - 58.764 (met, at least 50 (phase_margin))
     -
   * - ``phase_margin_lock_deg``
     -
     - 53.726
     - 55.289
     - 55.377
     - 59.66
     -
   * - ``r_kohm``
     -
     - 6.5034
     - 6.7102
     - 6.3509
     - 8.6515
     -
   * - ``vctrl_lock_v``
     -
     - 0.8075
     - 0.8745
     - 0.858
     - 1.0985
     -
   * - ``vctrl_preset_v``
     -
     - 0.93795
     - 0.88877
     - 0.88638
     - 0.89346
     -
   * - status
     - failed
     - ran
     - ran
     - ran
     - ran
     - failed
   * - failures
     - model fit exited 1: crossings: BlockError: the VCO is still more than 0.2 % off 1e-08 s before the end of the start run; no value for bandwidth_mhz; no value for phase_margin_deg; no value for bandwidth_lock_mhz; no value for phase_margin_lock_deg; no value for icp_r_relative; no value for vctrl_lock_v; no value for kvco_mhz_per_v; no value for lock_band; no value for lock_trim
     - none
     - none
     - none
     - none
     - model fit exited 1: crossings: BlockError: the VCO is still more than 0.2 % off 0 s before the end of the start run; no value for bandwidth_mhz; no value for phase_margin_deg; no value for bandwidth_lock_mhz; no value for phase_margin_lock_deg; no value for icp_r_relative; no value for vctrl_lock_v; no value for kvco_mhz_per_v; no value for lock_band; no value for lock_trim
   * - CPU s
     - 268
     - 270
     - 367
     - 385
     - 348
     - 390

``model_long_start``
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_rc_high
   * - ``bandwidth_high_gain_mhz``
     -
     - 1.839
   * - ``bandwidth_lock_mhz``
     -
     - 1.6106
   * - ``bandwidth_low_gain_mhz``
     -
     - 1.1803
   * - ``bandwidth_mhz``
     -
     - 1.1803 (met, 1 to 3 (bandwidth))
   * - ``c2_pf``
     -
     - 2.685
   * - ``cal_band``
     -
     - 1
   * - ``cal_trim``
     -
     - 7
   * - ``cal_vctrl_v``
     -
     - 1.0265
   * - ``icp_r_relative``
     -
     - 0.98003 (met, 0.9 to 1.1 (plan: Icp R within 10 % of nominal (R7)))
   * - ``icp_ua``
     -
     - 435.09
   * - ``kvco_mhz_per_v``
     -
     - 93.693
   * - ``lock_band``
     -
     - 1
   * - ``lock_range_high_v``
     -
     - 1.0713
   * - ``lock_range_low_v``
     -
     - 0.653
   * - ``lock_time_us``
     -
     - 35.778 (met, at most 40 (lock_time))
   * - ``lock_trim``
     -
     - 7
   * - ``phase_margin_deg``
     -
     - 58.357 (met, at least 50 (phase_margin))
   * - ``phase_margin_lock_deg``
     -
     - 59.906
   * - ``r_kohm``
     -
     - 8.4468
   * - ``vctrl_lock_v``
     -
     - 1.0265
   * - ``vctrl_preset_v``
     -
     - 0.85485
   * - status
     - failed
     - ran
   * - failures
     - model fit exited 1: crossings: band 1's tuning curve falls somewhere in its lock range; no value for bandwidth_mhz; no value for phase_margin_deg; no value for bandwidth_lock_mhz; no value for phase_margin_lock_deg; no value for icp_r_relative; no value for vctrl_lock_v; no value for kvco_mhz_per_v; no value for lock_band; no value for lock_trim
     - none
   * - CPU s
     - 422
     - 489

``model_figures``
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
   * - ``bandwidth_lock_mhz``
     - 1.7424
   * - ``icp_r_relative``
     - 0.98641
   * - ``kvco_mhz_per_v``
     - 104.04
   * - ``lock_band``
     - 1
   * - ``lock_trim``
     - 15
   * - ``phase_margin_lock_deg``
     - 55.345
   * - ``vctrl_lock_v``
     - 1.005
   * - status
     - failed
   * - failures
     - figures exited 1: crossings: band 1's tuning curve falls somewhere in its lock range; no value for bandwidth_mhz; no value for phase_margin_deg
   * - CPU s
     - 1

``supply``
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_rc_low
     - ff_hot
     - ff_rc_high
   * - ``band``
     -
     - 4
     - 4
     - 1
   * - ``supply_dj_edge_pp_ps``
     -
     - 2.1932
     - 1.6774
     - 1.3853
   * - ``supply_dj_pp_ps``
     -
     - 8.7797 (met, at most 10 (supply_dj))
     - 9.0861 (met, at most 10 (supply_dj))
     - 3.0528 (met, at most 10 (supply_dj))
   * - ``supply_dj_vco_pp_ps``
     -
     - 6.5865
     - 7.4086
     - 1.6674
   * - ``vco_pushing_mhz_per_v``
     -
     - 30.701
     - 34.264
     - 7.5952
   * - ``vctrl_v``
     -
     - 0.8075
     - 0.8745
     - 1.0265
   * - status
     - failed
     - ran
     - ran
     - ran
   * - failures
     - supply runs exited 1: crossings: SupplyError: an output delay still drifts 4.34 ps a ripple period, over 2 ps: the circuit has not settled; no value for supply_dj_pp_ps; no value for supply_dj_vco_pp_ps; no value for supply_dj_edge_pp_ps; no value for vco_pushing_mhz_per_v
     - none
     - none
     - none
   * - CPU s
     - 137
     - 184
     - 136
     - 141

``supply_long_settle``
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
   * - ``band``
     - 1
   * - ``supply_dj_edge_pp_ps``
     - 3.2326
   * - ``supply_dj_pp_ps``
     - 4.4955 (met, at most 10 (supply_dj))
   * - ``supply_dj_vco_pp_ps``
     - 1.2629
   * - ``vco_pushing_mhz_per_v``
     - 5.7773
   * - ``vctrl_v``
     - 1.005
   * - status
     - ran
   * - failures
     - none
   * - CPU s
     - 332

``hold``
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hold
     - ff_hold
     - ss_hold_deck_lock
   * - ``bandwidth_held_mhz``
     -
     - 1.4278 (met, 1 to 3 (spec: bandwidth))
     - 1.3221 (met, 1 to 3 (spec: bandwidth))
   * - ``cold_band``
     -
     - 4
     - 1
   * - ``cold_trim``
     -
     - 4
     - 15
   * - ``cold_vctrl_v``
     -
     - 0.8582
     - 1.0051
   * - ``hot_band``
     -
     - 4
     - 1
   * - ``icp_r_held_relative``
     -
     - 1.0261 (met, 0.9 to 1.1 (plan: Icp R within 10 % of nominal (R7)))
     - 1.0082 (met, 0.9 to 1.1 (plan: Icp R within 10 % of nominal (R7)))
   * - ``kvco_held_mhz_per_v``
     -
     - 77.304
     - 74.335
   * - ``lock_time_held_us``
     -
     - 7.0444
     - 6.6889
   * - ``phase_margin_held_deg``
     -
     - 55.289 (met, at least 50 (spec: phase_margin))
     - 59.66 (met, at least 50 (spec: phase_margin))
   * - ``pump_high_v``
     -
     - 1.4
     - 1.4
   * - ``pump_low_v``
     -
     - 0.2
     - 0.2
   * - ``vctrl_held_run_v``
     -
     - 0.87432
     - 1.0983
   * - ``vctrl_held_v``
     -
     - 0.8745 (met, 0.4 to 1.4 (review R5: vctrl held hot within 0.4 to 1.4 V))
     - 1.0985 (met, 0.4 to 1.4 (review R5: vctrl held hot within 0.4 to 1.4 V))
   * - status
     - failed
     - ran
     - ran
   * - failures
     - crossings: the phase error is not within 1% of a reference period for a whole window by the end of 8 windows after loop_en; held run exited 1: crossings: the phase error is not within 1% of a reference period for a whole window by the end of 8 windows after loop_en; no value for cold_band; no value for cold_trim; no value for vctrl_held_v; no value for bandwidth_held_mhz; no value for phase_margin_held_deg; no value for icp_r_held_relative
     - none
     - none
   * - CPU s
     - 5
     - 6
     - 6

