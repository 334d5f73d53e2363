pll_ctrl
========

``pll_ctrl`` is the synthesisable SystemVerilog controller of the sampling clock, clocked by ``ref``. It sequences
start-up, runs the two calibrations, and watches lock. It is not built yet, and it is listed in ``signoff/pending``
(``logic``, ``logic_bench``, ``logic_flow``). This page holds the rules that its RTL and its bench must follow.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - meaning
   * - ``ref``, ``rst_n``
     - in
     - 45 MHz reference (the logic's clock) and active-low reset
   * - ``fb``
     - in
     - divide-by-32 clock, counted in its own domain and read through a Gray-coded synchroniser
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
     - register port
   * - ``locked``, ``cal_fail``
     - out
     - status

Sequence
--------

Every count compares ``fb`` edges with 128 ``ref`` cycles, and the target is 128 counts.

1. After reset the sequencer waits 180 ``ref`` cycles (4.0 us) for the bias and ``vddc``. The rail's gate filter,
   which gives it its rejection at 10 MHz, takes 2.6 to 3.5 us to settle within 1 % (``benches/blocks/vddc.sp``, schematic),
   and the ring's free-running count follows the rail.
2. With ``vco_en`` low the ring free-runs, and a 4-step binary search on ``trim`` brings ``fb`` to 128 counts.
3. ``vco_en`` rises, and the sequencer waits 64 ``ref`` cycles (1.42 us) before the first band count. The VCO's
   start time, from ``vco_en`` to within 0.2 % of its final frequency, is held below that wait at every corner by
   the row ``vco_start`` of the ``vco`` bench. A 3-step search on ``band`` follows, with one more count at the
   neighbouring band across the last boundary, and the band nearer 128 counts is kept. The counts must fall as the
   code rises, or ``cal_fail`` is set.
4. The chosen band is counted again with ``trim`` moved by 3 codes. Any change of the count, or a count outside
   ``CALTOL``, sets ``cal_fail``.
5. ``loop_en`` rises. ``locked`` is asserted after one 128-cycle window without a slip and with every ``ref`` to
   ``fb`` rising-edge offset inside a 1 ns phase window. Step 5 has a time-out of 8 windows. A time-out, or a loss
   of lock within 4096 cycles of ``locked`` rising, counts as a failed run, and two failed runs set ``cal_fail``.
   A VCO that cannot reach 1.44 GHz therefore ends in ``cal_fail``, never in ``locked``.
6. A watchdog clocked by ``fb`` clears ``locked`` and drops ``loop_en`` when 64 ``fb`` cycles pass without a
   ``ref`` edge, and the sequence reruns when ``ref`` returns.

Bench cases
-----------

The cocotb bench closes around the model and must include: a silent VCO, every band 30 % off, the VCO stopped
after lock, a VCO whose bands all miss 1.44 GHz (the lowest band bottoming out at 1.445 GHz among them), 1.44 GHz at
10, 50 and 90 % of a band step with the VCO gain at plus and minus 20 %, ``ref`` stopped for 10 us while locked,
and a VCO that starts slowly after ``vco_en``. Each must end in ``cal_fail`` or with ``locked`` low, or in a clean
lock where the part is good.
