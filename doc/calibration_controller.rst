Calibration controller
======================

cal_ctrl (rtl/cal_ctrl.sv) runs the offset search of the front end. After reset it counts SETTLE_CYCLES cycles while the reference low-pass settles, and then searches the DAC code from the MSB. Each bit takes two cycles: the trial bit is set on one edge, the comparator latches its decision on the next, and the controller reads that decision one edge later. After the last decision half and done are asserted together, and the search takes 13 cycles from busy to done. The product uses a settle count of 50, and calib_mm uses 2.

The host can start a new calibration, hold the controller, load a code by hand and read the code back. In the d_cosim benches these inputs are tied inactive inside rtl/cal_cosim.sv, so whole and calib_mm see the sequence above and nothing else.

Ports
-----

.. ports-table-start

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk
     - input
     - 1
     - Clock, 50 MHz.
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low. Clears the code, half, busy and done, and returns to settling.
   * - cmp
     - input
     - 1
     - Comparator decision, high when the output is positive.
   * - start
     - input
     - 1
     - A rising edge recalibrates once the controller is idle.
   * - hold
     - input
     - 1
     - Freezes the controller while high.
   * - manual
     - input
     - 1
     - Loads code_in into the code on every edge while high.
   * - code_in
     - input
     - 6
     - Code for manual mode.
   * - code
     - output
     - 6
     - DAC code, to caldac through sg13g2_buf_2.
   * - half
     - output
     - 1
     - One-unit source into the positive side, on after a search and in manual mode.
   * - busy
     - output
     - 1
     - High from the first trial bit to the last decision.
   * - done
     - output
     - 1
     - High once a search has finished, until the next start, manual code or reset.
   * - code_read
     - output
     - 6
     - Copy of the code for the host.

start, hold, manual and code_in must be synchronous to clk. The flow times them as such.

.. ports-table-end

Modes
-----

.. modes-table-start

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 10 10 10

   * - Mode
     - Entered by
     - code
     - half
     - busy
     - done
   * - Settling
     - reset, or a start edge while idle
     - 0
     - low
     - low
     - low
   * - Search
     - the settle count reaching SETTLE_CYCLES
     - trial bits
     - low
     - high
     - low
   * - Calibrated
     - the last decision
     - result
     - high
     - low
     - high
   * - Manual
     - manual high
     - code_in
     - high
     - low
     - low
   * - Hold
     - hold high
     - kept
     - kept
     - kept
     - kept

Reset wins over everything, hold wins over manual, and manual wins over the search. We chose the following behaviour for the cases that the plan leaves open:

- A start is taken only when the controller is idle, after done or after a manual code. A start during settling or a search is ignored, so a search is never cut short and done always reports a whole one. A start held high recalibrates once.
- Recalibration repeats the sequence after reset, so busy rises SETTLE_CYCLES cycles after the edge that takes the start.
- hold stops the sequence where it is. busy and done keep their levels, and a paused search resumes where it stopped, so hold delays busy or done by its length. A start that comes and goes during hold is lost.
- manual leaves any search with busy and done low and turns half on, so a code read back after a search and written again gives the same output. When manual falls the code stays until the next start.

.. modes-table-end

Bench and reset test
--------------------

sar_tb (tb/sar_tb.sv, run in Verilator) drives two controllers side by side, one built with a settle count of 50 and one with 2. Each sees a model of the DAC and the comparator. The output is the modelled offset plus 2 units for each code step from -63 units at code 0, plus one unit with half, and the comparator latches the sign on each rising edge. The bench checks:

- an offset swept in tenths of a unit over four units around zero and at both ends of the DAC range (59 to 63 units, and -65 to -61 units), with a final error of at most one unit,
- busy exactly SETTLE_CYCLES cycles after the reset release, done 13 cycles after busy, and half rising with done and not before,
- start after done, start held high, and start during settling and during a search,
- hold after done and during settling and a search, and hold against manual,
- manual after done and during a search, and the code once manual falls,
- code_read equal to the code on every cycle,
- a reset in the middle of a search, which must clear the code, half, busy and done and start the search again SETTLE_CYCLES cycles after release.

It prints a line for each failed check and then ``failures = N``.

The reset test (tb/sar_reset_tb.sv) runs in Icarus. It asserts reset five times, with every input unknown, low, high and floating, first with the clock unknown and then running. The controller is then released with its inputs at a known level and run for 70 cycles. Every output bit is sampled on each clock edge, and the test prints ``unknown_outputs = N``, the number of output bits that were ever x or z, and exits non-zero if N is not zero.

Both run from ``tclsh tb/sar_tb.tcl`` in the sign-off run folder. tests/faults/cmp_read_early.patch reads the comparator in the trial cycle, one edge early, and must raise the failure count.

Physical flow
-------------

flow/sar_flow.tcl runs the controller, with a settle count of 50, through the stock OpenROAD flow for ihp-sg13g2 in $FLOW_HOME, with flow/config.mk and flow/cal_ctrl.sdc. The flow repairs at the slow and fast Liberty corners with a 5% early and late derate and a hold margin of 0.1 ns. The clock tree uses clusters of 8 because of Liberty's fanout limit, tracks are set on the cells' grid, and the fill after routing takes fillers only. Inputs are given 20% of the period, except cmp, which gets half because a 1 mV decision of the comparator takes up to 4.93 ns at slow_hot with the drawn comparator (comp_offset over 20 samples on 5a14215).

The script then counts:

- the detailed router's violations, from its report, checked against the last count in its log,
- antenna violations, from the last check_antennas of detailed routing,
- the DRC errors of the kit's minimal KLayout deck on the final GDS, run on one thread.

It loads one corner at a time in OpenSTA, on the flow's extracted parasitics with the derate of the SDC and recovery and removal checks enabled, and prints the smaller of the worst setup and hold slacks at each corner.

The deck's global density rules are left out of the DRC count. They bind the whole chip after its fill, and this block alone is far below their minimum densities (15 density errors with them in). LVS is not run, because the flow's own LVS target fails as installed.

Results
-------

The figures come from ``bash .ci/run`` on a clean clone of commit bada1ee. Both benches run once, because they have no corners of their own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Failed checks of sar_tb (1358 checks)
     - 0
     - 0
   * - Output bits unknown after reset
     - 0
     - 0
   * - Route, antenna and DRC violations
     - 0
     - 0
   * - Worst slack at the slow corner (hold)
     - 0.350 ns
     - at least 0
   * - Worst slack at the fast corner (hold)
     - 0.112 ns
     - at least 0

The worst setup slacks are 8.91 ns at the slow corner and 9.44 ns at the fast corner. The routed block holds 24 flip-flops in 3117 um2 of cells at 31% utilization. The fault patch gives 226 failed checks. In the CI run of b3df08e sar_tb took 13 s and sar_flow 90 s, from the file times of their run folders.

The routed netlist (6_final.v) of commit 490fe28 was simulated once in Icarus outside the benches, with the kit's cell models and no delays, and not in any bench. The reset test gave no unknown output, and the settle-50 controller of sar_tb passed its 679 checks. The flow's slack is judged on its own parasitics, with one extraction model, and not at the typical corner.
