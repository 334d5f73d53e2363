pll_ctrl
========

``pll_ctrl`` (``rtl/pll_ctrl.sv``) is the synthesisable SystemVerilog controller of the sampling clock. It runs on
``ref``, brings the PLL up from reset, calibrates the ILFD trim and the VCO band by counting ``fb`` against ``ref``,
closes the loop and then watches it. A small watchdog runs on ``fb`` so that a lost reference is seen while the
``ref`` domain has no clock.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - meaning
   * - ``ref_clk``
     - in
     - the 45 MHz ``ref`` net, the logic's clock (``ref`` is a SystemVerilog keyword)
   * - ``rst_n``
     - in
     - active-low reset, asserted asynchronously and released through a synchroniser in each clock domain
   * - ``fb``
     - in
     - divide-by-32 clock
   * - ``ref_late``, ``fb_late``
     - in
     - ``ref`` and ``fb`` each through a 1 ns delay cell, for the phase window
   * - ``band[2:0]``
     - out
     - VCO capacitor bank. Code 0 is the highest frequency.
   * - ``trim[3:0]``
     - out
     - ILFD ladder code. A higher code gives a higher free-running ring frequency.
   * - ``vco_en``, ``loop_en``
     - out
     - VCO tail on, and pump on (low holds ``vctrl`` at its preset)
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``, ``reg_rdata[7:0]``
     - in/out
     - register port. Writes are taken on a rising ``ref`` edge with ``reg_we`` high, and reads are combinational.
   * - ``locked``, ``cal_fail``
     - out
     - status

Start-up sequence
-----------------

Every calibration step applies a code, waits 12 cycles and then counts ``fb`` edges over 128 ``ref`` cycles. The
target is 128 counts, so one count is 0.78 % of frequency. The ``fb`` counter is a 10-bit binary counter in the
``fb`` domain with a registered Gray copy, which the ``ref`` domain samples through two flops and converts back.
Both ends of a window see the same synchroniser delay, so the delay only eats into the 12-cycle wait.

#. After reset the sequencer waits 180 cycles for the bias and ``vddc``. The rail takes 2.6 to 3.5 us to settle
   within 1 % (``benches/blocks/vddc.sp``, schematic), and the ring's free-running frequency follows the rail.
#. With ``vco_en`` low the ring free-runs, and a 4-step binary search on ``trim`` keeps each trial bit whose count
   is at or below 128.
#. ``vco_en`` rises, and after 64 cycles a 3-step binary search on ``band`` keeps each trial bit whose count is at
   or above 128. One more count is made at the band on the other side of the last decision, and the band whose
   count is nearer 128 is kept (a tie keeps the lower code). The lower code of the pair must read the higher count.
#. The chosen band is counted again with ``trim`` moved 3 codes toward mid-range. A ring locked to the VCO keeps its
   count, and one count of change is allowed for quantisation. A free-running ring moves by far more. The chosen
   band's count must also lie within ``CALTOL`` of 128.
#. ``trim`` returns to its calibrated code and ``loop_en`` rises. ``locked`` is asserted after 128 consecutive
   cycles in which the edges lie inside the phase window and the running slip stays within one count.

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
   * - band search and neighbour, 4 x 140
     - 560
     - 12.4
   * - trim-offset check
     - 140
     - 3.1
   * - ``loop_en`` to ``locked``, at least
     - 128
     - 2.8
   * - reset to ``locked``, at least
     - 1632
     - 36.3

The VCO start time (``vco_en`` to within 0.2 % of its final frequency) must stay below the 64-cycle wait, and the
``vco`` bench's row ``vco_start`` holds it there. The whole sequence must fit the 40 us lock time with the loop's
own settling, which leaves about 3.7 us for the loop to bring its edges inside the phase window.

Lock and loss of lock
---------------------

The phase window is two flops. One samples ``fb`` on ``ref_late`` and reads high when ``fb`` rose no later than
1 ns after ``ref``. The other samples ``ref`` on ``fb_late`` and reads high when ``fb`` rose no earlier than 1 ns
before ``ref``. Both pass through two-flop synchronisers, and the edges are inside the window when both are high.
The two delay cells are the identical analog cells ``late_delay`` in ``spice/phase_window.spice``. They must match
each other, because their mismatch moves the window off centre. The ``window`` bench holds the delay within 0.7 to
1.4 ns at every corner and the skew within 50 ps over 16 mismatch samples (rows ``phase_window_delay`` and
``phase_window_skew``). The cocotb bench does not simulate them: it uses ideal 1 ns delays in the testbench top,
and the model gives the edge times.

The slip is the running difference of ``fb`` and ``ref`` edges, taken from the Gray synchroniser once a cycle. An
``fb`` edge close to ``ref`` can land in either cycle, so a locked loop reads within one count of zero, and
``LOCKTOL`` must be 2 or more.

Once locked, the loop is lost when the slip reaches ``LOCKTOL`` or when 128 consecutive cycles pass outside the
window. A loss drops ``locked``, ``loop_en`` and ``vco_en`` and reruns the sequence from the trim search. We count a
failed run for a time-out (no lock within 1024 cycles of ``loop_en``) and for a loss within 4096 cycles of
``locked`` rising. A loss after that clears the count. Two failed runs set ``cal_fail``, so a VCO that cannot reach
1.44 GHz ends in ``cal_fail`` and never in ``locked``.

Note that a stopped VCO is seen only through the drift of the free-running ring. A ring that is off 720 MHz by a
fraction e takes 1 ns / (22.2 ns e) cycles to leave the window, and one window more to drop ``locked``. The fitted
tt ring is 0.5 % fast at trim 8, and ``locked`` falls 3.1 us after the VCO stops. A ring 10 ppm off takes 103 us.

Reference watchdog
------------------

A request and acknowledge pair carries ``ref`` edges into the ``fb`` domain, where a counter clears ``locked`` and
drops ``loop_en`` after 64 ``fb`` cycles (1.42 us) with no request. A plain toggle synchroniser was not used
because it aliases when ``fb`` runs at an even fraction of ``ref``. The watchdog gates the two outputs directly,
because the ``ref`` domain cannot act without its clock. It also sets a two-flop flag in the ``ref`` domain
asynchronously, so the first ``ref`` edge back already sees it and reruns the sequence instead of reading the gap
as a slip. A reference loss is not a failed run.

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
     - last calibration count, held at 255 above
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

Enable low holds the sequencer idle with both enables low, and a rising enable starts it with the rail wait. In
manual mode the searches and checks are skipped and the manual codes are applied, and lock detection, reruns and
the watchdog work as in calibrated mode. Writing restart reruns the sequence from the trim search and clears
``cal_fail``, the cause and the failed runs.

.. list-table::
   :header-rows: 1

   * - cause
     - meaning
   * - 1
     - the band counts do not fall as the code rises
   * - 2
     - the trim-offset check moved the count by more than one
   * - 3
     - the chosen band's count is outside ``CALTOL``
   * - 4
     - second failed run, the last a time-out
   * - 5
     - second failed run, the last a loss of lock

.. list-table::
   :header-rows: 1

   * - state
     - code
   * - idle, rail wait, trim search, VCO wait
     - 0, 1, 2, 3
   * - band search, neighbour, trim-offset check
     - 4, 5, 6
   * - acquiring, locked, failed
     - 7, 8, 9

Clock domains
-------------

The design has four clocks: ``ref_clk``, ``fb``, ``ref_late`` and ``fb_late``. Every crossing goes through two
flops except these, which the flow must treat as asynchronous:

* ``ref_lost`` (``fb`` domain) sets the ``ref`` domain's lost flag asynchronously and gates ``locked`` and ``loop_en``.
* The phase-window flops take ``fb`` and ``ref_clk`` as data.

The ``fb`` domain must be timed for the fastest free-running ring that the trim search can meet, not for 45 MHz.
One mismatch sample of the first transistor loop ran its ring at 1226 MHz at trim 8 (schematic), which is 77 MHz
at ``fb``, and higher codes run faster.

Verification
------------

The cocotb bench (``tests/logic/bench.py``) runs the RTL in Icarus inside a testbench top with the two ideal
delays. Its plant (``tests/logic/plant.py``) closes the loop through ``sampling_clock.model.Pll``, fed with the
DUT's codes and enables each reference period. ``python3 -m sampling_clock.logic`` builds and runs it, prints a
line for each case and then ``failures`` and ``cases``. A missing tool, a crash or a case without its record ends
it with a nonzero exit and no figures. Each corner's parameters come from ``tests/cases/params_CORNER.json``, which
the model bench fits from schematic block runs, and the other cases start from the tt file.

Every case also fails on an unknown output after reset. The results below are from one run of
``python3 -m sampling_clock.logic``, which took 62 CPU-s for all 24 cases.

.. list-table::
   :header-rows: 1

   * - case
     - condition
     - expected
     - result
   * - ``reset_with_ref_running``
     - reset with ``ref`` and ``fb`` running
     - no unknown output, reset values
     - pass
   * - ``reset_with_ref_still``
     - ``ref`` held low through and after reset, ``fb`` running
     - no unknown output, both enables low
     - pass
   * - ``cold_start_tt``, ``_ss``, ``_ff``
     - corner parameters
     - lock within 40 us, band and trim nearest target, edges within 1 ns
     - 36.9, 37.1, 36.3 us, bands 3, 2, 5, trims 8, 8, 5
   * - ``bands_all_high``, ``bands_all_low``
     - every band 30 % off
     - ``cal_fail``, never locked
     - cause 3
   * - ``lowest_band_above_target``
     - slowest band reads 130 or 131 counts at the preset and bottoms out at 1.445 GHz
     - two time-outs, ``cal_fail``, never locked
     - cause 4 at 108.6 us
   * - ``silent_vco``, ``free_running_ring``
     - VCO never starts, or runs outside the ILFD's lock range
     - ``cal_fail``, never locked
     - cause 1
   * - ``dead_pump``
     - no pump current
     - two time-outs, ``cal_fail``
     - cause 4 at 108.6 us
   * - ``band_step_10/50/90_gain_high/low``
     - 1.44 GHz at 10, 50 and 90 % of a band step, VCO gain +20 and -20 %
     - clean lock on the nearer band
     - all lock, 36.5 to 36.8 us
   * - ``slow_vco_start``
     - VCO starts 3 us after ``vco_en``
     - ``cal_fail`` or a clean lock, never a false lock
     - clean lock on band 3
   * - ``ref_lost_10us``
     - ``ref`` stopped 10 us in lock
     - ``locked`` and ``loop_en`` low within 2 us, clean relock
     - 1.41 us, relock 33.2 us after ``ref`` returns
   * - ``loss_of_lock_rerun``
     - three ``ref`` edges dropped after 4200 locked cycles
     - rerun, clean relock, no failed run
     - loss seen in 114 ns, relock
   * - ``early_losses``
     - the same twice, soon after lock
     - ``cal_fail``
     - cause 5
   * - ``vco_stops_after_lock``
     - VCO stops in lock
     - ``locked`` low once the ring drifts out, then ``cal_fail``
     - low after 3.1 us, cause 2
   * - ``vco_stops_ring_1pct_fast``
     - the same with every ring code 1 % faster
     - as above
     - low after 1.98 us, cause 1
   * - ``registers_manual_mode``
     - register writes, manual codes, enable low
     - read-back, lock on the manual codes, enables low
     - lock 4.6 us after restart

The planted fault ``tests/faults/band_search.patch`` reverses the band decision. With it applied to a copy, 16 of
24 cases fail in the same bench.

A Yosys check (``read_slang``, ``synth -flatten``, ``dfflibmap`` and ``abc`` on the sky130hd tt library) gives no
latches and no errors, 210 flops and 12064 um2 of cells. It is not the flow and says nothing of timing.
