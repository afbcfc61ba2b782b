Design review
=============

The plan was reviewed once before design work. Each row gives the failing case, its severity, the fix and the test or run that covers it, with its present result.

.. list-table::
   :header-rows: 1

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Only M1's share of the input current reaches RD, so the chain fell to 65.2 dBohm.
     - serious
     - MP1 and sink share held to 25% at fast_cold, post-amplifiers raised.
     - tia_ac is not written yet. A hand run of rgc at tt gave an M1 share of 88.7% at 100 MHz.
   * - R2
     - The controller waited 50 cycles in a 25-cycle mismatch run, so the code never moved.
     - serious
     - SETTLE_CYCLES parameter, busy with the first trial bit, a run without done fails.
     - calib_mm uses SETTLE_CYCLES = 2 and measures done from the run. At tt done rose at 305 ns with 13 cycles from busy. sar_tb is not built yet.
   * - R3
     - Early zeros of a short burst sit near the threshold.
     - serious
     - Four PRBS7 periods before the 127 counted bits.
     - whole at tt: no bit errors, zero margin 41.2 mV, one margin 40.3 mV. Other corners not run yet.
   * - R4
     - The input node and the booster load lose headroom away from slow_cold.
     - serious
     - rppd sink, replica-set level shift, headroom at every corner.
     - rgc_dc misses: 63 mV at tt. The ss and bcs crossing has not been run.
   * - R5
     - Six binary decisions leave the residual up to a whole step on one side.
     - minor
     - A fixed one-unit source into outn shifts the codes by half a step.
     - dac_step at tt shows -1.47 mV at code 31 and -0.04 mV at code 32. calib_mm prints the signed residual. sar_tb is not built yet.
   * - R6
     - The comparator input loads the buffer, so slow_hot bandwidth fell to 807 MHz.
     - serious
     - Buffer near 100 ohm, comparator counted in its pole.
     - chain_ac gives 1228 MHz at tt with 100 fF per side standing for the comparator. tia_ac is not written yet.
   * - R7
     - The DAC range used the wrong gain and the reference's settling error was left out.
     - minor
     - Range recomputed, low-pass settled to 0.1 mV before the search.
     - whole at tt prints 0.065 mV of reference error at the MSB decision. calib_mm at tt gives a 126 mV half-range.
