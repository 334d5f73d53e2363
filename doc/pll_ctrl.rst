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
   or above 128. Every band count is kept. The search ends on a pair of adjacent bands, the kept code and the next
   slower one (bands 6 and 7 when every bit was kept), and the band of the pair whose count is nearer 128 is chosen
   (a tie keeps the lower code).
#. A band of the pair or a neighbour of the chosen band that the search did not visit is counted now. This is one
   count at most, and none when the search already visited both neighbours. Counts fall as the code rises, so every
   counted band must read less than each counted band of a lower code.
#. The chosen band is counted again with ``trim`` moved 3 codes toward mid-range. A ring locked to the VCO keeps its
   count, and one count of change is allowed for quantisation. A free-running ring moves by far more, and a count
   with no ``fb`` edge fails too. The chosen band's count must also lie within ``CALTOL`` of 128.
#. ``trim`` returns to its calibrated code and ``loop_en`` rises. ``locked`` is asserted after 128 consecutive
   cycles in which the edges lie inside the phase window and the running slip stays within one count.

The checks of steps 4 and 5 are judged together at the end of the trim-offset check. The band order is found in its
first eight cycles, which step through the table of counts in code order. A ring that does not follow the VCO also
reads band counts that do not fall, so that check comes first and is reported as cause 2, ahead of the band order
(cause 1) and ``CALTOL`` (cause 3). A recount with no ``fb`` edge at all is also cause 2, and so are band counts that
all lie within one count of each other. Such flat counts come from a ring that follows neither the VCO nor the
trim, for example a silent VCO with a ring whose trim has no effect, where the recount with ``trim`` moved cannot
change. Every calibration visits band 4 and band 2 or 6, two band steps apart, so a VCO that tunes at all spreads
the counts by far more than one.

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
   * - neighbour count where needed, 0 or 1 x 140, and a cycle to choose after each count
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

The VCO start time (``vco_en`` to within 0.2 % of its final frequency) must stay below the 64-cycle wait, and the
``vco`` bench's row ``vco_start`` holds it there. The whole sequence must fit the 40 us lock time with the loop's
own settling, which leaves at least 3.7 us for the loop to bring its edges inside the phase window.

Band checks and the tuning range
--------------------------------

The order check covers every band that the search and the neighbour counts visited. That is four or five of the
eight bands, always including band 4, band 2 or 6, and the chosen band with both its neighbours. An inversion among
them sets ``cal_fail`` with cause 1 wherever it lies, not only next to the chosen band. With band 2 at 129 counts,
band 3 at 133 and band 4 at 125.5, the search ends on bands 3 and 4 and chooses band 4, whose neighbours are in
order. Band 4 reaches 1.44 GHz only at ``vctrl`` = 1.315 V. The inversion of bands 2 and 3 fails the part
(``band_order_reversed_away``), where a check of the chosen band's neighbours alone would let it lock.

When the counted bands are in order and the target lies inside the bank, the pair that the search ends on brackets
128 counts, so the chosen band lies within about half a band step and one count of the target. The checks are made
on counts at the preset ``vctrl`` and never see ``vctrl`` itself, so they cannot see:

* an inversion among bands that were not counted. It cannot steer the search, which depends only on counted bands.
* a curve in order whose step around the target is wide. With the tt parameters of the logic bench
  (``tests/cases/params_tt.json``) the gain is 70.7 MHz/V and the preset 0.889 V, so the nearer end of the 0.6 to
  1.2 V range is 1.8 counts away. The steps of the fitted curves are 2.3 to 3.7 counts at the three corners. A step
  of more than about 3.6 counts, such as a bank capacitor that adds too much, can leave the chosen band beyond the
  range, and ``CALTOL`` (3 counts, 33.75 MHz) stops it only at 3 counts.
* ``vctrl`` moving out of the range after lock, with temperature or supply. The loop stays locked until the pump
  or the varactors run out of range and the slip reaches ``LOCKTOL``.

Seeing the last two would take a window comparator on ``vctrl``, which is new analog hardware: two comparators
against 0.6 and 1.2 V derived from ``vddc``, with their outputs synchronised into the ``ref`` domain. The design does
not have one.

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
window. After every 128 consecutive cycles inside the window the slip steps one count back toward zero, so a single
extra or missing ``fb`` edge is forgiven after 2.8 us of clean lock, while two of them within one window still
drop lock. A loop that really slips cannot keep its edges inside the 1 ns window for 128 cycles, so the step back
does not hide a frequency error.

A loss drops ``locked``, ``loop_en`` and ``vco_en`` and reruns the sequence from the trim search. We count a
failed run for a time-out (no lock within 1024 cycles of ``loop_en``) and for a loss within 4096 cycles of
``locked`` rising. A loss after that clears the count. Two failed runs set ``cal_fail``, so a VCO that cannot reach
1.44 GHz ends in ``cal_fail`` and never in ``locked``.

Note that a stopped VCO is seen only through the drift of the free-running ring. A ring that is off 720 MHz by a
fraction e takes 1 ns / (22.2 ns e) cycles to leave the window, and one window more to drop ``locked``. A ring far
off drops it sooner, because the slip reaches ``LOCKTOL`` first. The tt ring of the logic bench is calibrated to
trim 9, 4 % slow, and ``locked`` falls 1.2 us after the VCO stops. A ring 10 ppm off takes 103 us.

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

Causes 2, 1 and 3 are listed in the order in which they are judged at the end of the trim-offset check, and
``CAUSE`` holds the first that fails.

.. list-table::
   :header-rows: 1

   * - cause
     - meaning
   * - 2
     - the ring does not follow the VCO. The recount with ``trim`` moved differs by more than one or has no ``fb``
       edge, or every band count lies within one count of the others.
   * - 1
     - the counted bands are out of order, one reading at least as much as a band of a lower code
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
   * - band search, neighbour count, choice, trim-offset check
     - 4, 5, 6, 7
   * - acquiring, locked, failed
     - 8, 9, 10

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
line for each case and then ``failures`` and ``cases``. With ``--table FILE`` it also writes the results table
below from the same run, taking each case's condition and expected end from the bench. A missing tool, a crash or
a case without its record ends it with a nonzero exit and no figures. Each corner's parameters come from
``tests/cases/params_CORNER.json``, which the model bench fits from schematic block runs, and the other cases start
from the tt file.

Every case also fails on an unknown output after reset. The glitch cases add a 1 ns pulse at the DUT's ``fb``
pin three quarters into a reference cycle, and the missing-edge case keeps one of the model's ``fb`` rises from the
pin. The model's loop sees neither.

.. include:: pll_ctrl_results.rst

The planted fault ``tests/faults/band_search.patch`` reverses the band decision. With it applied to a copy of
commit ``8a7dba7``, 22 of the 32 cases fail in the same bench. The three band-order cases end with cause 3 instead
of 1.

``yosys -p "read_slang rtl/pll_ctrl.sv; synth -top pll_ctrl"`` reports no latches and no problems, and 2530 cells
of which 327 are flops. With ``synth -flatten``, ``dfflibmap`` and ``abc`` on the sky130hd tt library the design
has 327 flops and 18664 um2 of cells. The band count table takes 86 of the flops and the scan of its order and
spread 31. It is not the flow and says nothing of timing.

Place and route
---------------

``flow/run.py`` (``make flow``, and the ``flow`` bench of ``signoff/sampling_clock.toml``) runs ``pll_ctrl`` through
the stock OpenROAD flow in ``$FLOW_HOME`` on its sky130hd platform, from synthesis (Yosys with ``read_slang``)
through routing, extraction, the final report and the flow's KLayout DRC of the final GDS. The design's configuration is ``flow/pll_ctrl/config.mk`` and
its constraints are ``flow/pll_ctrl/constraint.sdc``. The flow runs in ``build/flow/pll_ctrl``, which the script
empties first, with ``WORK_HOME`` pointing there, so nothing of the flow is copied into the project and nothing is
written into ``$FLOW_HOME``.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - corners
     - ``CORNERS = slow fast``, ``sky130_fd_sc_hd__ss_100C_1v60`` and ``sky130_fd_sc_hd__ff_n40C_1v95``, which
       bracket 1.71 to 1.89 V and -40 to 85 C. Synthesis maps to the platform's tt library.
   * - derate
     - 0.95 early and 1.05 late on every cell and wire, in the SDC, so the flow repairs against it
   * - hold margin
     - ``HOLD_SLACK_MARGIN = 0.1`` ns
   * - floorplan
     - ``CORE_UTILIZATION = 45``, square, 4 um margin, ``PLACE_DENSITY = 0.60``, one site of padding either side
       of every cell in placement, which cut pin access and detailed routing by a quarter
       (``doc/design_notes/flow-cost.md``)
   * - threads
     - ``NUM_CORES = 2`` for every step, fixed so that the routed result does not depend on the machine
   * - corner report
     - ``flow/pll_ctrl/corner_slack.tcl``, sourced by the final step (``POST_FINAL_REPORT_TCL``), writes the worst
       setup and hold slack of each corner after extraction
   * - reports
     - ``SKIP_REPORT_METRICS = 1``, and empty ``PWR_NETS_VOLTAGES`` and ``GND_NETS_VOLTAGES`` so that the final
       step runs no IR drop analysis. No row reads either (``doc/design_notes/flow-cost.md``).

The four clocks are asynchronous to each other, because every crossing between them is a two-flop synchroniser,
a phase-window flop that takes the other clock as data, or the asynchronous set of the lost flag.

.. list-table::
   :header-rows: 1

   * - ports
     - constraint
     - reason
   * - ``ref_clk``, ``ref_late``
     - clocks of 22.222 ns
     - the 45 MHz reference, and the reference through its 1 ns delay cell
   * - ``fb``, ``fb_late``
     - clocks of 10 ns
     - the fastest free-running ring that the trim search can meet (1258 MHz at ff and code 15 in the ``ilfd``
       bench) gives 78.6 MHz at ``fb``, and mismatch can raise it
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``
     - input delay 11.1 ns (half a period) against ``ref_clk``
     - a register host in the ``ref`` domain launches them from its own flops
   * - ``reg_rdata``
     - output delay 5.6 ns (a quarter) against ``ref_clk``
     - the read is combinational and goes back to the host's flops
   * - ``band``, ``trim``, ``vco_en``, ``loop_en``, ``locked``, ``cal_fail``
     - output delay 0 against ``ref_clk``, 50 fF; ``loop_en`` and ``locked`` also against ``fb``
     - static analog inputs and status levels. Nothing samples them on an edge, and the sequencer waits 12 cycles
       after a code before it counts. The watchdog gates ``loop_en`` and ``locked`` from the ``fb`` domain.
   * - ``rst_n``
     - false path
     - asserted asynchronously and released through a synchroniser in each domain

Results of ``signoff sim signoff/sampling_clock.toml flow --corner tt`` on commit ``b9e0bea``:

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - judged
   * - setup slack, ns
     - 1.264
     - 4.075
     - 1.264 (``logic_setup``, at least 0)
   * - hold slack, ns
     - 0.370
     - 0.161
     - 0.161 (``logic_hold``, at least 0)
   * - violations
     -
     -
     - 0 (``logic_route``, at most 0): router 0 after its last iteration, antenna check 0, KLayout DRC 0

``route_violations`` is the sum of the detailed router's count after its last iteration (which must agree with
its DRC report), the nets that the antenna check after routing still finds, and the markers of the KLayout DRC
deck of the platform on the final GDS.

The die is 226.1 um square (0.051 mm2). After repair the core holds 2511 cells of 24456 um2, 52 % of the core
area, with 327 flops, 80 clock buffers and inverters and 157 repair buffers. The slow corner's longest paths run
from the Gray synchroniser through the Gray-to-binary chain and the slip arithmetic into the sequencer. The flow's
repair after global routing started from -1.725 ns on 58 endpoints (``doc/design_notes/flow-setup-slow-corner.md``).
The RTL before the band scan (commit ``607d40e``) gave 1.034 and 0.170 ns in the same bench, on a 228.4 um die
with 2568 cells and 296 flops. The scan adds 31 flops and removes the comparators of the chosen band with its
neighbours.

The same bench runs the two reset cases and ``cold_start_tt`` of the logic bench on the synthesised netlist
(``1_2_yosys.v``) and on the routed one (``6_final.v``), with the PDK's cell models in Icarus
(``sampling_clock.logic.run_netlist``). The models are functional, and every flop has 100 ps from clock to output
so that the zero-delay clock tree cannot race the data. An unknown output after reset fails a case, and a failed
case fails the bench with no figure. In both runs all six passed, and the cold start locked at 36.86 us on
band 2 and trim 9 on both netlists, as on the RTL. These cases belong to the flow bench because the netlists exist
only after the flow, and the logic bench must stay quick to run on the RTL alone. With one flop of ``band``
changed to a flop without reset in a copy of the routed netlist of an earlier run, all three cases failed on
``band`` reading ``10X``.

The run on ``78c2947`` took 831 s of wall time and 1279 CPU-s (21.3 CPU-minutes) with two threads on a machine
shared with ngspice runs. Routing took most of it: pin access ran twice (206 CPU-s before global routing and 174 in
the detailed router), the router's five iterations took 539 CPU-s and the KLayout DRC 90 CPU-s. The run on ``a93311d``,
on the same machine at another time, took 1025 s and 1588 CPU-s (26.5 CPU-minutes), so the bench's cost moves by
a quarter between runs. On another machine the run on ``b9e0bea`` took 404 s and 623 CPU-s (10.4 CPU-minutes),
and the same script on a copy of ``607d40e`` 453 s and 699 CPU-s (11.7 CPU-minutes).
