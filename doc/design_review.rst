Design review
=============

The plan was reviewed twice by reviewers who had no part in it: once before any design work, and once after the first cut had been measured at typical. Each row gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it with its present result. Each result names the run that made it. The CI run of 43a64dd is the clean-clone run recorded in doc/corners.rst, with the core simulated as its extracted layout. No limit was eased.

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
     - tia_ac prints the share of the input current that reaches RD at 100 MHz beside the transimpedance, now through a copy of RD since extraction renames RD itself. 79.8 to 80.3% at every corner, and the transimpedance met at every corner with 71.9 dBohm at fast_cold, on the extracted core (CI of 43a64dd).
   * - R2
     - The controller waited 50 cycles inside a 25-cycle mismatch run, so the trimmed offset was never trimmed.
     - serious
     - SETTLE_CYCLES parameter, busy with the first trial bit, cycles counted from busy to done, a run without done fails.
     - calib_mm uses SETTLE_CYCLES = 2 and takes done from the run; 13 cycles from busy to done at every corner (CI of 43a64dd). sar_tb checks busy 50 and 2 cycles after reset and done 13 cycles after busy, with no failure in 1358 checks (CI of bada1ee).
   * - R3
     - Early zeros of a short burst sit close to the threshold while the reference still moves.
     - serious
     - Four PRBS7 periods before the 127 counted bits.
     - whole prints bit errors and the smallest zero and one margins. No bit error at any corner, with margins of 35.3 mV or more (CI of 43a64dd).
   * - R4
     - The input node sits lowest at slow_hot and fast_cold, and at the ss and bcs crossing the sink draws more current and lifts M1's gate.
     - serious
     - rppd sink, level shift set across a replica rppd, headroom budgeted at every corner and at that crossing.
     - rgc_dc gives at least 143.7 mV of booster margin at every corner on the extracted core (slow_cold, CI of 43a64dd), and 129.8 mV with ss devices and bcs passives at 0 C (``make crossings`` at 2dd11a8).
   * - R5
     - Six binary decisions leave the residual up to a whole step on one side.
     - minor
     - A fixed one-unit source shifts the codes by half a step.
     - Built as planned, then found wrong by R9 and replaced by its switched unit. sar_tb sweeps the offset across two steps in tenths of a unit (CI of bada1ee).
   * - R6
     - The comparator's input loads the buffer, so the slow_hot bandwidth falls to 807 MHz.
     - serious
     - Buffer near 100 ohm, comparator counted in its pole, 880 MHz or more budgeted at slow_hot.
     - tia_ac runs with the comparator clock held low and held high and keeps the worse figure. 886.4 MHz at slow_cold and 886.7 MHz at slow_hot on the extracted core (CI of 43a64dd).
   * - R7
     - The DAC range used the wrong gain, and the reference's settling error at the MSB decision was left out.
     - minor
     - Range and step recomputed, reference settled to 0.1 mV before the search.
     - whole prints the reference's distance from its final value at the MSB decision, 0.067 to 0.107 mV; calib_mm prints the DAC margin, at least 58.5 mV over 24 samples (CI of 43a64dd).

Second round
------------

These rows changed the input stage, the comparator, the half-step source and start-up. Their fixes are built, and each result below is the second cut's, from the run named.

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
     - tia_noise prints the input noise and its three largest devices. 12.0 pA/rtHz at tt and 12.6 at fast_cold on the extracted core (CI of 43a64dd). On the schematic at the same commit the largest are RS 15.8%, RD 14.6% and MLS 10.4% at tt, and the bias cell's devices hold 9.5%. The breakdown before and after is in doc/design_notes.rst.
   * - R9
     - The one-unit source is on during the search, so it only adds to the offset searched and the search still ends between -2u and 0.
     - serious
     - The controller switches the unit with done, after the last decision, in the direction that adds +u.
     - Built: cal_ctrl asserts half with done, and caldac steers its one-unit source into outp only then. calib_mm's signed residual straddles zero at every corner and is at most 3.14 mV over 24 samples (CI of 43a64dd). dac_step gives a half step of 0.49 to 0.51 LSB at the crossings. sar_tb sweeps a modelled offset around zero and at both ends of the range and finds every final error within one unit, with half rising with done (CI of bada1ee). Around the Verilog-A model, the transistor comparator and the controller calibrated 520 offsets spread across the DAC range at each corner, every residual within 0.998 unit (``make record_calibration``, doc/records.rst).
   * - R10
     - The booster load keeps -117 mV at slow_cold, because M1's gate sits high and the shared pbias sets a large Vdsat.
     - serious
     - M1 at half the current with a longer channel, ML1 on its own bias at a lower density.
     - M1 at 0.30 mA with RD near 950 ohm, ML1 on its own filtered bias at about 0.13 V of overdrive, MB1 at 32 um. rgc_dc gives 143.7 mV at slow_cold, the least of the four corners (CI of 43a64dd), and at least 129.8 mV at the crossings.
   * - R11
     - Comparator offset of 3.24 mV sigma, and a 1 mV decision outlasting the window in 20 of 80 samples.
     - serious
     - Input pair for about 1 mV sigma, a pre-regeneration gain of 4 or more, a 1 mV decision inside 5 ns at slow_cold.
     - The pair was resized for about 1 mV, caps on the pair's drains and cross-coupled caps on its gates raise the latch's referred gain to 4.4 to 5.9, and the comparator sits behind 2 kohm of rppd per side. comp_offset gives 1.09 to 1.19 mV sigma over 20 samples at each corner, every sample a value, and a 1 mV decision within 4.36 ns at slow_cold and 5.24 ns at slow_hot (CI of 43a64dd).
   * - R12
     - A doubled RD and a larger comparator pair take the slow_hot bandwidth to about 800 MHz.
     - serious
     - Post-amplifiers lowered by about 3 dB each, comparator behind a series rppd, 880 MHz budgeted at slow_hot.
     - Built with the post-amplifiers first taken down to about +0.5 dB each, then raised to about +3 dB each for the crossings (doc/crossings.rst). tia_ac gives 1062 MHz at slow_cold on the schematic and 886 MHz on the extracted core (CI of 43a64dd and the schematic run beside it). chain_ac prints each stage's pole.
   * - R13
     - The new 5 MHz filters delay the reference, and the cascade may not settle within 50 cycles at slow_hot.
     - serious
     - Start-up budgeted as the whole cascade at slow_hot, 45 cycles or fewer, by a shorter reference time constant or by start-up switches.
     - Filters at about 5 MHz (level shift) and 6.5 MHz (pbias and ML1's bias), reference tau near 65 ns. startup gives 43.2 cycles at slow_hot from the supply ramp on the extracted core (CI of 43a64dd). No start-up switch was needed.
   * - R14
     - A longer M1 loads the booster output and pulls the input pole pair below 3 GHz.
     - serious
     - M1's length from a threshold-against-length sweep, the least area that gives the drop.
     - M1 stays at 0.25 um, the least gate area for the drop in the sweep recorded in doc/design_notes.rst. rgc_loop gives the input pole pair at 2.52 GHz with Q 0.56 at slow_hot (CI of 43a64dd), short of the plan's 3 GHz. The fixed 0.4 pF of photodiode and pad is the main limit, and three trials recorded in the design notes did not reach 3 GHz without losing headroom or stage bandwidth. The bandwidth row holds at 886 MHz on the extracted core.
   * - R15
     - ML1's own bias bypasses the pbias low-pass and adds the mirror's noise.
     - serious
     - ML1's bias gets its own rppd and cap_cmim low-pass, counted in start-up.
     - ML1's bias comes from a diode through its own rppd and cap_cmim at about 6.5 MHz inside rgc. tia_noise prints the bias cell's share: 9.5% at tt and 11.2% at fast_cold on the schematic at 43a64dd, against about 35% in the first cut.
   * - R16
     - With G1 lower, Rin at slow_cold rises above 50 ohm and M1's share at fast_cold falls toward 70%.
     - minor
     - A1 raised with MB1's gm.
     - tia_ac gives Rin of 31.1 ohm at slow_hot, its worst corner, and 24.5 ohm at slow_cold, with 79.8 to 80.3% of the input current reaching RD at every corner on the extracted core (CI of 43a64dd).
