Sampling clock datasheet
========================

The sampling clock is a 1.44 GHz integer-N LC PLL on SKY130 for a four-way time-interleaved ADC. It locks to a
45 MHz reference and gives four 720 MHz phases, 90 degrees apart, each driving a 200 fF sampling switch. A
divide-by-two injection-locked ring (ILFD) is the loop's first divider and the quadrature generator, and a TSPC
divide-by-16 closes the loop (N = 32). The calibrating controller ``pll_ctrl`` trims the ring, picks the VCO band,
closes the loop and watches the lock. Every block that sets an edge time outside the loop bandwidth runs from
``vddc``, a quiet rail made by a native NMOS follower, and only the last inverter of each output chain sits on VDD.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted
layout. In the sign-off configuration ``signoff/sampling_clock.toml`` the ILFD is simulated from the extraction of
its layout (Magic, capacitance only) and every other analog block from its schematic. Rows marked "model" come from
the edge-by-edge model (``sampling_clock/model.py``) fitted to transistor block runs at the same corner. Noise and
jitter figures are estimates.

Block diagram
-------------

::

     ref 45 MHz
        |     +-----+ up/dn +----+  vctrl  +-----+ vco_p/n +------+ q0..q270 +--------+  clk0..clk270
        +---->| PFD |------>| CP |----+--->| VCO |-------->| ILFD |----+---->| outbuf |--> 4 x 200 fF
        | +-->|     |       +----+    |    +-----+         +------+    |     +--------+
        | |   +-----+                LPF      ^ band[2:0]     ^ trim[3:0], ladder DAC
        | |                                   |               |        | tap buffers, q0 to the divider
        | | fb    +-------------+             |               |        |
        | +---+---| TSPC div 16 |<------------|---------------|--------+
        |     |   +-------------+             |               |
        |     |                         +-----+---------------+-----+
        +-----|------------------------>|         pll_ctrl          |--> locked, cal_fail
              +------------------------>|  also vco_en and loop_en  |<-> register port
                                        +---------------------------+

The ILFD, its DAC, the tap buffers, the divider and the output pre-drivers are on ``vddc``. The bias block
(beta multiplier with a ZTC pump reference), the PFD, the pump and the VCO are on VDD.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
     - note
   * - supply VDD
     - 1.71 to 1.89 V (1.8 V nominal)
     - one domain
   * - temperature
     - -40 to 85 C
     -
   * - reference
     - 45 MHz CMOS
     - the noise figures assume a crystal oscillator with -130 dBc/Hz at 1 kHz, falling 20 dB a decade to a
       -160 dBc/Hz floor. This is an assumption, not a measurement.
   * - output load
     - 200 fF on each of ``clk0`` to ``clk270``
     -

The sign-off corners are tt (1.8 V, 27 C), ss (1.71 V, 85 C, resistors and capacitors high) and ff (1.89 V, -40 C,
resistors and capacitors low). Every figure here is at those three corners. The crossings (slow and cold, fast
and hot at 1.71 V) are not among them.

Pins
----

The analog macro (``spice/sampling_clock.spice``):

.. list-table::
   :header-rows: 1

   * - pin
     - dir
     - function
   * - ``VDD``, ``VSS``
     - supply
     - 1.8 V
   * - ``ref``
     - in
     - 45 MHz reference
   * - ``clk0``, ``clk90``, ``clk180``, ``clk270``
     - out
     - 720 MHz phases, 200 fF each
   * - ``fb``
     - out
     - divide-by-32 clock, to the controller's counter
   * - ``b0`` to ``b2`` (``band[2:0]``)
     - in
     - VCO capacitor bank, code 0 the highest frequency
   * - ``t0`` to ``t3`` (``trim[3:0]``)
     - in
     - ILFD ladder code, a higher code gives a faster free-running ring
   * - ``vco_en``
     - in
     - VCO tail on
   * - ``loop_en``
     - in
     - pump on. Low stops the pump and holds ``vctrl`` at its preset.

The controller (``rtl/pll_ctrl.sv``):

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - function
   * - ``ref_clk``
     - in
     - the ``ref`` net, the logic's clock
   * - ``rst_n``
     - in
     - active-low reset, released through a synchroniser in each clock domain
   * - ``fb``
     - in
     - divide-by-32 clock
   * - ``ref_late``, ``fb_late``
     - in
     - ``ref`` and ``fb`` through the 1 ns ``late_delay`` cells, for the phase window
   * - ``band[2:0]``, ``trim[3:0]``
     - out
     - codes to the macro
   * - ``vco_en``, ``loop_en``
     - out
     - enables to the macro
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``, ``reg_rdata[7:0]``
     - in/out
     - register port. Writes are taken on a rising ``ref`` edge with ``reg_we`` high, and reads are combinational.
   * - ``locked``, ``cal_fail``
     - out
     - status

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - bits
     - reset
     - access
   * - 0
     - ``CTRL``
     - [0] enable, [1] manual mode, [2] restart
     - 0x01
     - read/write, restart reads 0
   * - 1
     - ``BAND``
     - [2:0] band in use, [6:4] manual band
     - 0x34
     - [6:4] read/write
   * - 2
     - ``TRIM``
     - [3:0] trim in use, [7:4] manual trim
     - 0x88
     - [7:4] read/write
   * - 3
     - ``COUNT``
     - last calibration count, held at 255
     - 0
     - read
   * - 4
     - ``STATUS``
     - [3:0] state, [4] locked, [5] cal_fail, [6] reference lost, [7] loss of lock
     - 0
     - read, [7:6] cleared by writing 1
   * - 5
     - ``CAUSE``
     - [2:0] cause of ``cal_fail``, [5:4] failed runs
     - 0
     - read
   * - 6
     - ``CALTOL``
     - band check window in counts
     - 3
     - read/write
   * - 7
     - ``LOCKTOL``
     - slip for loss of lock in cycles
     - 2
     - read/write
   * - 8
     - ``SLIPS``
     - losses of lock, held at 255
     - 0
     - read

The state codes, the causes of ``cal_fail`` and manual mode are described in ``doc/pll_ctrl.rst``.

Calibration sequence
--------------------

Each calibration step applies a code, waits 12 reference cycles and counts ``fb`` edges over 128 cycles, against a
target of 128 (one count is 0.78 % of frequency).

#. After reset the sequencer waits 180 cycles for the bias and ``vddc``.
#. With ``vco_en`` low the ring free-runs, and a 4-step binary search sets ``trim``.
#. ``vco_en`` rises, and after 64 cycles a 3-step binary search sets ``band``. The neighbouring band is counted
   where the search did not visit it, and the band whose count is nearer 128 is kept.
#. The chosen band is counted again with ``trim`` moved 3 codes. A ring locked to the VCO keeps its count. A ring
   that moves, band counts that all lie within one count of each other, counted bands whose counts do not fall as
   the code rises, or a count outside ``CALTOL`` sets ``cal_fail`` at once.
#. ``loop_en`` rises, and ``locked`` is asserted after 128 consecutive cycles with every edge inside the 1 ns
   phase window and the slip within one count.

.. list-table::
   :header-rows: 1

   * - step
     - ref cycles
     - us
   * - rail wait
     - 180
     - 4.0
   * - trim search, 4 x 140
     - 560
     - 12.4
   * - VCO start wait
     - 64
     - 1.4
   * - band search, 3 x 140
     - 420
     - 9.3
   * - neighbour count where needed, and a cycle to choose after each count
     - 1 to 142
     - 0 to 3.2
   * - trim-offset check
     - 140
     - 3.1
   * - ``loop_en`` to ``locked``, at least
     - 128
     - 2.8
   * - reset to ``locked``, at least
     - 1493 to 1634
     - 33.2 to 36.3

These counts are the sequencer's own (RTL). The run figures that bear on them are these:

- Lock time from reset, both calibrations included, until the phase error stays within 1 % of a reference period:
  35.89, 38.13 and 35.56 us at tt, ss and ff (model, worst of 8 starting phases of ``fb`` at ``loop_en``), against
  40 us. In the same runs the model's first window with every edge inside the phase window ends 39.11, 41.96 and
  39.11 us after reset. Both are from the ``model`` bench of the clean-clone sign-off of e0e1c05.
- VCO start, ``vco_en`` to within 0.2 % of the final frequency, must stay under the 64-cycle wait (1.42 us): 0.243,
  0.243 and 0.249 us at tt, ss and ff (``vco`` bench, schematic, ILFD extracted as the load, clean-clone sign-off
  of e0e1c05).
- The transistor loop, started from its preset codes with the filter held near its own lock point and a 1 ns
  reference phase step, settles inside 21.3, 20.8 and 18.2 ps at tt, ss and ff (``loop`` bench, schematic, ILFD
  extracted, clean-clone sign-off of e0e1c05). Acquisition from the pump's preset is judged by the model's lock
  time above.

The plot below is the phase record at tt of the same run, which ended 2.50 us after ``loop_en`` at its first
settled check, drawn by ``doc/plots/make_plots.py``.

.. image:: plots/lock_transient.png

Results
-------

The tables below are generated by ``doc/datasheet_tables.py`` from the sign-off reports and the locked limits. The
"source" column gives the netlist and the bench of each row. The VCO rows (``vco_low``, ``vco_high`` and
``vco_overlap``) are read from the ``vco`` bench's table at ``vctrl`` 0.4, 0.9 and 1.4 V, a wider span than the
tuning range of 0.6 to 1.2 V named in ``doc/pll_ctrl.rst``. The overlap of adjacent bands inside 0.6 to 1.2 V is
smaller and was not read.

.. include:: datasheet_results.rst

.. image:: plots/vco_tuning.png

The tuning curves are the ``vco`` bench's table at tt from the clean-clone sign-off of e0e1c05 (schematic, ILFD
extracted as the load).

Reference spur
--------------

Two benches read the 45 MHz reference spur, and a hand estimate bounds it.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - source
   * - ``spur`` row, at 1.44 GHz, dBc (limit -40)
     - -71.8
     - -69.7
     - -71.1
     - ``pump`` bench: PFD, pump and filter on transistors, balanced on C1's drift, with the VCO gain measured at the
       same corner
   * - spur of the locked loop's own ``vctrl``, at 1.44 GHz and at the 720 MHz outputs, dBc
     - -86.6, -92.6
     - -77.7, -83.7
     - -89.5, -95.6
     - ``loop`` bench, last 10 reference cycles; settled at tt only (``loop_locked_spur`` in ``signoff/pending``)
   * - hand estimate at 1.44 GHz, dBc
     - -56
     -
     -
     - 35 ps of static offset landing as one charge impulse a cycle
   * - hand estimate at 1.44 GHz, dBc
     - -75 to -77
     -
     -
     - the same offset charge cancelled by the reset overlap 0.3 to 0.4 ns later

All bench figures are from the clean-clone sign-off of e0e1c05 (schematic blocks, ILFD extracted). The pump bench
holds the loop at one tank phase, the worst of four at tt (``pump_tank_phase`` in ``signoff/pending``), and reads
higher than the locked loop. The pump bench's figures lie between the two hand estimates, and the locked loop's
settled figure at tt lies below both.

Phase noise and jitter
----------------------

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
The ``model`` bench measures the sources at the corner: the VCO's impulse sensitivity function from 20 charge kicks
in one transient, ``.noise`` at 16 bias points of its cycle, ``.noise`` of the pump with both currents on, 4kTR of
the filter resistor, the edge sensitivity of the ring, taps and buffers to ``vddc`` with the rail's own noise, and
the assumed reference. It shapes them with the fitted loop gain and integrates from 10 kHz to 20 MHz at the 720 MHz
outputs (``sampling_clock/noise.py``, ``doc/design_notes/noise-estimate.md``).

The table gives the phase noise at the outputs by source and each source's share of the integrated jitter
(estimates). It is generated by ``sampling_clock/noise_table.py`` from the ``model`` bench's run folder at tt of the
clean-clone sign-off of eabfa78. The script runs the noise sources again with that run's device-model header, cells
and fitted parameters (schematic blocks with the ILFD extracted, 2.7 CPU-minutes) and shapes them with the
model's loop gain, as the bench does. It gives 0.8693 ps rms in all, against the 0.8692 that that sign-off judged (and the sign-off of 3aff80a
again), and the clean-clone sign-off of e0e1c05 judged 0.8697. The plot below is the split by source that the
bench drew in that sign-off itself.

.. include:: datasheet_noise.rst

The specification's limit is 1.5 ps rms and its stretch goal 1.2. The pump is the largest term, from the channel
noise of its replica branch. The estimate leaves out the PFD, the divider and the device noise of the ring and the
buffers. The ring is injection-locked over hundreds of MHz, which suppresses its own noise well inside 20 MHz.

.. image:: plots/phase_noise.png

The drawn ILFD
--------------

The ILFD is the one drawn block (``layout/ilfd.tcl``, ``doc/design_notes/ilfd-layout.md``). One slice, holding one
output's head, ring and latch inverters, tail, coupling MIMs and bias resistors, is placed four times, mirrored,
in the order q0, q90, q270, q180, with a dummy column at each end. In the clean-clone sign-off of e0e1c05,
``signoff/ilfd.toml`` read 484.7 fF of extracted wiring, with DRC and LVS clean. The drawn margins are in the
second generated table above. Over 16 mismatch samples the worst quadrature error is 2.03 degrees at tt and 2.43
at ss against 3, and the worst duty error 0.81 % and 1.20 % against 2, from the ``ilfd`` bench (ILFD extracted,
buffers schematic). The extracted ILFD alone, injected through the tank's impedance, reads at most 0.110 degrees at
its ring outputs (``ilfd_core`` bench, ff) and holds lock at every corner.

.. image:: plots/ilfd_layout.png

Power
-----

The specification's power row is the mean supply power of the locked transistor loop at tt with all four outputs
loaded: 15.13 mW against 36 (``loop`` bench, schematic, ILFD extracted, clean-clone sign-off of e0e1c05).

The split by block comes from a separate run (``make power``, ``sampling_clock/power.py``). It ran the loop
bench's deck of that time at tt, from the pump's preset and 2.8 us after ``loop_en``, with the ILFD extracted and
its fingers merged, and puts a 0 V meter in every supply pin of the top level. Each meter is averaged over the
last 10 reference cycles, the window that the loop bench judges. Current drawn from ``vddc`` is counted at VDD,
because the follower draws it from VDD, and the ``vddc`` row is the follower's input current less all that its
loads take.

The figures below come from one run of ``python3 -m sampling_clock.power --corner tt`` (the command of
``make power``) on commit 80493cf, whose circuit is that of eabfa78 (schematic, ILFD extracted, 37.5 CPU-minutes).
The run's own reading stopped on a repeated time row of its table after the simulation had finished, and the
figures were read again from the same run folder with ``--measure-only`` once that reading was mended (ef2bfb9).
At the end of the run the mean phase error moved 0.06 ps from one 10-cycle window to the next and every edge was
within 21.4 ps, so the loop was locked. The plan column is the architecture's budget.

.. list-table::
   :header-rows: 1

   * - block
     - supply
     - power, mW
     - plan, mW
   * - ``bias``
     - VDD
     - 0.69
     - 0.5
   * - ``vddc`` follower, less its loads
     - VDD
     - 0.01
     - drop only
   * - ``pfd``
     - VDD
     - 0.11
     - 0.2
   * - ``cp``
     - VDD
     - 1.42
     - 1.9
   * - ``vco``
     - VDD
     - 4.92
     - 5.4
   * - ``ilfd_dac``
     - ``vddc``
     - 1.01
     - 0.2
   * - ``ilfd`` (extracted)
     - ``vddc``
     - 1.37
     - 3.0
   * - ``tapbuf``, four (0.030 on ``q0``, which drives the divider, and 0.020 on each other)
     - ``vddc``
     - 0.09
     - 0.6
   * - ``tspc_div16``
     - ``vddc``
     - 0.05
     - 0.8
   * - ``outbuf``, two chains for the four outputs (last inverters 2.73 on VDD, pre-drivers 2.39 on ``vddc``)
     - both
     - 5.12
     - 7.0
   * - total
     -
     - 14.78
     - 19.6

The total agreed with the 14.79 mW that the ``loop`` bench read before the output chains were resized (clean-clone
sign-off of 3aff80a); it now reads 15.13 mW. The split was not run again:
``sampling_clock/power.py`` still reads the loop run's log through a helper that the loop bench no longer has, and
assumes the fixed 2.8 us run, so ``make power`` does not run as it stands. The ladder DAC draws five times its plan,
and the ring, taps and divider well under theirs.

Open items
----------

- The sign-off's cost is over its bar: 163 yardsticks against 120 in the clean-clone run of c3f214b, and 18 for the
  loop at one corner against 12
  (``signoff_cost`` in ``signoff/pending``).
- The loop bench's spur from its own locked ``vctrl`` has settled at tt only (``loop_locked_spur``).
- ``make power`` does not run with the current loop bench (above).
- The misses found at the crossings (``doc/crossings.rst``, runs on the circuits of 33c647d, not repeated on the
  present ones) and the other open figures are listed, with their figures, in ``signoff/pending``.
