Calibration controller
======================

cal_ctrl (rtl/cal_ctrl.sv) runs the offset search of the front end, once for each setting of the equaliser. After reset it counts SETTLE_CYCLES cycles while the reference low-pass settles. It then searches the DAC code from the MSB with eq_rate low and stores that code, raises eq_rate, waits RATE_SETTLE_CYCLES cycles for eq to settle, searches again and stores the second code. done rises after the second search.

Each bit takes two cycles: the trial bit is set on one edge, the comparator latches its decision on the next, and the controller reads that decision one edge later. A search therefore takes 13 cycles from its first trial bit to the half step, and both searches take 28 cycles from busy to done with the product's parameters. The specification's limit is 40 cycles, counted from busy to done.

After done, eq_rate follows the host's rate input and the code follows the stored code of that rate, each one cycle after rate changes. A change of rate in operation, in the light, therefore needs no search.

The comparator's clock passes through a kit clock gate (sg13g2_lgcp_1) enabled by cmpen. Its latch is transparent while clk is low, so the comparator decides on a rising edge only if cmpen was high before it. cmpen rises on the edge that sets the first trial bit of a search and falls on the edge that reads its last decision, so the comparator is clocked on edges 1 to 12 of each search and stops in settling, in the wait and in operation.

The host can start a new calibration, hold the controller, load a code by hand and read the code back. In the d_cosim benches every host input except rate is tied inactive inside rtl/cal_cosim.sv, so whole and calib_mm see the sequence above and nothing else.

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
     - Asynchronous reset, active low. Clears the code, both stored codes, half, busy, done, eq_rate, cmpen and a pending start, and returns to settling.
   * - cmp
     - input
     - 1
     - Comparator decision, high when the output is positive.
   * - rate
     - input
     - 1
     - Host's rate, high for 2.5 Gb/s. Selects eq_rate and the stored code once calibrated.
   * - start
     - input
     - 1
     - A rising edge, in any state, recalibrates once the controller is idle. The host asserts it, input dark, after a change of temperature.
   * - hold
     - input
     - 1
     - Freezes the controller while high.
   * - manual
     - input
     - 1
     - Loads code_in into the code and into the stored code of the present rate on every edge while high.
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
     - One-unit source into the positive side, on after each search and in manual mode.
   * - busy
     - output
     - 1
     - High from the first trial bit of the first search to done.
   * - done
     - output
     - 1
     - High once both searches have finished, until the next start is served, a manual code or reset.
   * - eq_rate
     - output
     - 1
     - To florga's rate pin. Low in settling and search A, high in the wait and search B, and equal to rate after done.
   * - cmpen
     - output
     - 1
     - To florga's cmpen pin, the enable of the comparator's clock gate. High only while a search needs decisions.
   * - code_read
     - output
     - 6
     - Copy of the code for the host.

rate, start, hold, manual and code_in must be synchronous to clk. The flow times them as such.

.. ports-table-end

Sequence
--------

The table counts edges from the one on which busy rises, with SETTLE_CYCLES edges of settling before it. Search B starts RATE_SETTLE_CYCLES edges after the half step of search A, which is 2 in the product.

.. list-table::
   :header-rows: 1
   :widths: 12 48 8 8 8 8 8

   * - Edge
     - Event
     - busy
     - cmpen
     - eq_rate
     - half
     - done
   * - 0
     - MSB trial of search A
     - high
     - high
     - low
     - low
     - low
   * - 1 to 11
     - decisions and trial bits of search A
     - high
     - high
     - low
     - low
     - low
   * - 12
     - last decision of search A read
     - high
     - low
     - low
     - low
     - low
   * - 13
     - code stored for rate low, wait starts
     - high
     - low
     - high
     - high
     - low
   * - 15
     - MSB trial of search B
     - high
     - high
     - high
     - low
     - low
   * - 27
     - last decision of search B read
     - high
     - low
     - high
     - low
     - low
   * - 28
     - code stored for rate high, done
     - low
     - low
     - rate
     - high
     - high

During the wait (edges 13 and 14) the DAC keeps the code and half step of rate low. On edge 28 the code already follows rate, so a host that holds rate low sees the code of rate low when done rises. The product uses a settle count of 50, and calib_mm uses 2.

Modes
-----

.. modes-table-start

.. list-table::
   :header-rows: 1
   :widths: 14 26 12 8 8 8 10 10

   * - Mode
     - Entered by
     - code
     - half
     - busy
     - done
     - eq_rate
     - cmpen
   * - Settling
     - reset, or a start served while idle
     - 0
     - low
     - low
     - low
     - low
     - low
   * - Search A
     - the settle count reaching SETTLE_CYCLES
     - trial bits
     - low
     - high
     - low
     - low
     - high
   * - Wait
     - the end of search A
     - code of rate low
     - high
     - high
     - low
     - high
     - low
   * - Search B
     - the wait count reaching RATE_SETTLE_CYCLES
     - trial bits
     - low
     - high
     - low
     - high
     - high
   * - Calibrated
     - the end of search B
     - code of rate
     - high
     - low
     - high
     - rate
     - low
   * - Manual
     - manual high
     - code_in
     - high
     - low
     - low
     - rate
     - low
   * - Hold
     - hold high
     - kept
     - kept
     - kept
     - kept
     - kept
     - kept

Reset wins over everything, hold wins over manual, and manual wins over the searches. We chose the following behaviour for the cases that the plan leaves open:

- A rising edge of start is latched in every state, hold and manual included, and is served on the first edge on which the controller is idle with hold and manual low. A search is never cut short, and a start latched before done is served on the edge after done rises, so done is high for that one cycle. Any number of edges before the controller is idle gives one recalibration, and a start held high recalibrates once.
- A start already high when reset is released is not an edge.
- Recalibration repeats the sequence after reset, so busy rises SETTLE_CYCLES cycles after the edge that serves the start.
- hold stops the sequence where it is. Every output keeps its level, cmpen included, so a held search keeps its comparator clocked on the frozen code. A paused search resumes where it stopped, and hold delays busy or done by its length.
- manual leaves any search with busy, done and cmpen low and turns half on, so a code read back after a search and written again gives the same output. It writes only the stored code of the present rate. When manual falls the controller stays idle, and the code follows rate between the two stored codes until the next start.

.. modes-table-end

Bench and reset test
--------------------

sar_tb (tb/sar_tb.sv, run in Verilator) drives two controllers side by side, one built with a settle count of 50 and one with 2. Each sees a model of the DAC, the equaliser and the comparator. The output is the offset of the present eq_rate plus 2 units for each code step from -63 units at code 0, plus one unit with half. The comparator latches the sign on a rising edge only when cmpen was high before it, and holds it otherwise. The bench checks:

- one offset swept in tenths of a unit over four units around zero and at both ends of the DAC range (59 to 63 units, and -65 to -61 units), with the other offset fixed above it in some sweeps and below it in others, in both modes,
- the final error of each stored code within one unit, from the code found by each search and from the modelled output after done at each rate,
- busy exactly SETTLE_CYCLES cycles after the event that starts settling, done 28 cycles after busy, and on every cycle in between the levels of busy, done, cmpen, eq_rate and half of the sequence table, with both searches starting from the MSB trial,
- cmpen never high while busy is low,
- rate changes after done, which must switch eq_rate and the code on the next edge with no search,
- rate toggled and start pulsed in settling, in each search, in the wait, during hold and when idle, with the start served once at the next idle and both searches repeated on new offsets,
- a start held high, and a start high across the reset release,
- hold in each search, in the wait, in settling and after done, and hold against manual,
- manual at each rate after done, and during each search, writing only the stored code of the present rate,
- code_read equal to the code on every cycle,
- a reset in each search, which must clear the outputs, a pending start and both stored codes.

A check whose event never comes fails on its count, so a controller that stops does not pass. The bench prints a line for each failed check and then ``failures = N``.

The reset test (tb/sar_reset_tb.sv) runs in Icarus. It asserts reset six times, with every input unknown, low, high and floating, first with the clock unknown and then running. The controller is then released with its inputs at a known level and run for 90 cycles, through both searches, with rate toggled every five cycles. The first pass holds manual for three cycles at rate low after the release, so the stored code of rate high reaches the outputs before any search has written it. Every output bit is sampled on each clock edge, and the test prints ``unknown_outputs = N``, the number of output bits that were ever x or z, and exits non-zero if N is not zero.

Both run from ``tclsh tb/sar_tb.tcl`` in the sign-off run folder. tests/faults/cmp_read_early.patch reads the comparator in the trial cycle, one edge early, and must raise the failure count.

Physical flow
-------------

flow/sar_flow.tcl runs the controller, with a settle count of 50 and a rate wait of 2, through the stock OpenROAD flow for ihp-sg13g2 in $FLOW_HOME, with flow/config.mk and flow/cal_ctrl.sdc. The flow repairs at the slow and fast Liberty corners with a 5% early and late derate and a hold margin of 0.1 ns. The clock tree uses clusters of 8 because of Liberty's fanout limit, tracks are set on the cells' grid, and the fill after routing takes fillers only. Inputs are given 20% of the period, except cmp, which gets half because a 1 mV decision of the comparator takes up to 4.93 ns at slow_hot with the drawn comparator (comp_offset over 20 samples on 5a14215). Outputs, cmpen included, must arrive 20% of the period before the next edge. cmpen must be settled at the clock gate before the rising edge that it enables, and it changes only after rising edges, when the gate's latch is closed.

The script then counts:

- the detailed router's violations, from its report, checked against the last count in its log,
- antenna violations, from the last check_antennas of detailed routing,
- the DRC errors of the kit's minimal KLayout deck on the final GDS, run on one thread.

It loads one corner at a time in OpenSTA, on the flow's extracted parasitics with the derate of the SDC and recovery and removal checks enabled, and prints the smaller of the worst setup and hold slacks at each corner.

The deck's global density rules are left out of the DRC count. They bind the whole chip after its fill, and this block alone is far below their minimum densities. LVS is not run, because the flow's own LVS target fails as installed.

Results
-------

The figures come from ``signoff sim signoff/florga.toml sar_tb`` and ``signoff sim signoff/florga.toml sar_flow`` on commit cb0b0ab, run outside CI. Both benches run once, because they have no corners of their own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Failed checks of sar_tb (5894 checks)
     - 0
     - 0
   * - Output bits unknown after reset
     - 0
     - 0
   * - Route, antenna and DRC violations
     - 0
     - 0
   * - Worst slack at the slow corner (hold)
     - 0.322 ns
     - at least 0
   * - Worst slack at the fast corner (hold)
     - 0.110 ns
     - at least 0

The worst setup slacks are 7.81 ns at the slow corner and 8.97 ns at the fast corner. The routed block holds 40 flip-flops among 281 cells (4360 um2 of cells), and its design area is 4930 um2 at 29% utilization. The flow's settings did not change for the second search, because the die is sized from the synthesised area. sar_tb took 40 s and sar_flow about 3 minutes on that run.

The fault patch, applied with ``patch -p1`` to a copy of cb0b0ab and run with ``tclsh tb/sar_tb.tcl``, gives 1920 failed checks.

The routed netlist (6_final.v) of that sar_flow run was simulated once in Icarus outside the benches, with the kit's cell models stripped of their specify blocks, so with no delays. The settle-50 controller of sar_tb passed its 2947 checks, and the reset test gave no unknown output. This simulation is not part of any bench. The flow's slack is judged on its own parasitics, with one extraction model, and not at the typical corner.
