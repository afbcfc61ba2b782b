Design review
=============

The plan was reviewed twice by reviewers who had no part in it: once before any design work, and once after the first cut had been measured at typical. Each row gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it with its present result. Results marked CI come from the clean-clone run recorded in doc/corners.rst; the others name their own run. No limit was eased.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Only M1's share of the photocurrent reaches RD. With the first budget's loop gains the chain came to 65.2 dBohm.
     - serious
     - Stage gain budgeted with the MP1 and sink share, that share held to 25% at fast_cold, post-amplifiers raised.
     - tia_ac prints the share of the input current that reaches RD at 100 MHz beside the transimpedance. 88.8% at tt and 84.7% at slow_cold (``signoff sim signoff/florga.toml tia_ac`` at those two corners). Transimpedance met at every corner in CI.
   * - R2
     - The controller waited 50 cycles inside a 25-cycle mismatch run, so the trimmed offset was never trimmed.
     - serious
     - SETTLE_CYCLES parameter, busy with the first trial bit, cycles counted from busy to done, a run without done fails.
     - calib_mm uses SETTLE_CYCLES = 2 and takes done from the run; 13 cycles from busy to done at every corner in CI. sar_tb is not built yet.
   * - R3
     - Early zeros of a short burst sit close to the threshold while the reference still moves.
     - serious
     - Four PRBS7 periods before the 127 counted bits.
     - whole prints bit errors and the smallest zero and one margins. No bit error at any corner in CI.
   * - R4
     - The input node sits lowest at slow_hot and fast_cold, and at the ss and bcs crossing the sink draws more current and lifts M1's gate.
     - serious
     - rppd sink, level shift set across a replica rppd, headroom budgeted at every corner and at that crossing.
     - rgc_dc misses: the booster load keeps 63 mV at tt, -117 mV at slow_cold and -62 mV at slow_hot (CI). The crossing has not been run. Open, in signoff/pending.
   * - R5
     - Six binary decisions leave the residual up to a whole step on one side.
     - minor
     - A fixed one-unit source shifts the codes by half a step.
     - Built as planned, then found wrong by R9: dac_step at tt gives -1.15 mV at code 31 and -0.04 mV at code 32 on the pair's outputs. Superseded by R9.
   * - R6
     - The comparator's input loads the buffer, so the slow_hot bandwidth falls to 807 MHz.
     - serious
     - Buffer near 100 ohm, comparator counted in its pole, 880 MHz or more budgeted at slow_hot.
     - tia_ac runs with the comparator clock held low and held high and keeps the worse figure. 774 MHz at slow_cold with the clock high (829 MHz low) and 814 MHz at slow_hot, against 800 (CI). Open, in signoff/pending.
   * - R7
     - The DAC range used the wrong gain, and the reference's settling error at the MSB decision was left out.
     - minor
     - Range and step recomputed, reference settled to 0.1 mV before the search.
     - whole prints the reference's distance from its final value at the MSB decision; calib_mm prints the DAC margin, met at every corner in CI.

Second round
------------

These rows change the input stage, the comparator, the half-step source and start-up. None of their fixes is built in the first cut, so each result below is the first cut's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R8
     - Input noise of 26.8 pA/rtHz at tt. Noise between MB1's gate and the input node reaches the input through the sink conductance, and the bias cell's noise rides on pbias.
     - serious
     - pbias low-pass at about 5 MHz, level-shift corner near 5 MHz, M1 at about half the current into about twice RD.
     - tia_noise gives 26.8 pA/rtHz at tt and 29.2 at fast_cold (CI). Open, in signoff/pending. The device shares are not printed yet.
   * - R9
     - The one-unit source is on during the search, so it only adds to the offset searched and the search still ends between -2u and 0.
     - serious
     - The controller switches the unit with done, after the last decision, in the direction that adds +u.
     - Not built. The first cut's residuals run from -11.3 to +6.0 mV over 24 samples (CI of the first cut). Listed as half_step in signoff/pending.
   * - R10
     - The booster load keeps -117 mV at slow_cold, because M1's gate sits high and the shared pbias sets a large Vdsat.
     - serious
     - M1 at half the current with a longer channel, ML1 on its own bias at a lower density.
     - rgc_dc, the booster_headroom row. Open, as R4.
   * - R11
     - Comparator offset of 3.24 mV sigma, and a 1 mV decision outlasting the window in 20 of 80 samples.
     - serious
     - Input pair for about 1 mV sigma, a pre-regeneration gain of 4 or more, a 1 mV decision inside 5 ns at slow_cold.
     - comp_offset, 20 samples a corner. Open, in signoff/pending.
   * - R12
     - A doubled RD and a larger comparator pair take the slow_hot bandwidth to about 800 MHz.
     - serious
     - Post-amplifiers lowered by about 3 dB each, comparator behind a series rppd, 880 MHz budgeted at slow_hot.
     - tia_ac and chain_ac. Not built; the first cut already misses at slow_cold with the clock high (R6).
   * - R13
     - The new 5 MHz filters delay the reference, and the cascade may not settle within 50 cycles at slow_hot.
     - serious
     - Start-up budgeted as the whole cascade at slow_hot, 45 cycles or fewer, by a shorter reference time constant or by start-up switches.
     - startup runs the whole front end from the supply ramp and counts cycles to 0.25 mV. On the first cut, 33.6 cycles at tt and 39.4 at slow_hot (CI). The filters are not built yet.
   * - R14
     - A longer M1 loads the booster output and pulls the input pole pair below 3 GHz.
     - serious
     - M1's length from a threshold-against-length sweep, the least area that gives the drop.
     - rgc_loop prints the phase margin; it does not yet print the input pole pair. Not built.
   * - R15
     - ML1's own bias bypasses the pbias low-pass and adds the mirror's noise.
     - serious
     - ML1's bias gets its own rppd and cap_cmim low-pass, counted in start-up.
     - tia_noise. Not built.
   * - R16
     - With G1 lower, Rin at slow_cold rises above 50 ohm and M1's share at fast_cold falls toward 70%.
     - minor
     - A1 raised with MB1's gm.
     - tia_ac prints Rin and the RD share at every corner. First cut: 47.6 ohm and 84.7% at slow_cold.
