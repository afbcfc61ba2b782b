Design review
=============

The plan was reviewed four times by reviewers who had no part in it: before any design work, after the first cut had been measured at typical, after every row was met with the core drawn, and before the 2.5 Gb/s mode was built. Each row gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it with its present result. Each result names the run that made it. The first two rounds' results come mostly from the clean-clone CI run of 43a64dd, on the design of that time, with the core simulated as its extracted layout. The third round's come from the clean-clone CI run of 505e319, recorded in doc/corners.rst. No limit was eased.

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

Third round
-----------

After every row was met with the core drawn (clean clone of 59b251f), that run was read and measured again: the core's extracted netlist, a whole-chain AC and noise bench, a supply-ripple bench, start-up from the supply ramp, and PRBS7 bursts of 5 uA to 1 mA and at 2.5 Gb/s. R17 to R23 come from those measurements, and R24 to R28 from a reading of the plan's section on work beyond the specification against the circuit. R17 to R21, R24 and R28 are built, and their results come from the clean-clone CI run of 505e319 unless another run is named. The other rows belong to later work and say so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R17
     - The core's layout put 60 fF of wiring on in, 77 fF on g1 and 37 fF on vrgc, against 10, 5 and 10 fF estimated, and the bandwidth at slow_cold fell from 1062 MHz on the schematic to 886 MHz. The 24,488 um2 box was mostly empty.
     - serious
     - Compact redraw in three rows, the input stage in the order of the signal, the MIM caps over the devices, no g1 beneath the level-shift caps; in, g1 and vrgc at 20 fF or less, a box of 12,000 um2 or less and 950 MHz or more at the slow corners.
     - The box is 10,937 um2, DRC-clean and LVS-matched. ``make wiring`` gives 47.0, 44.3 and 23.8 fF on in, g1 and vrgc, most of it in the devices and the level-shift caps themselves (doc/design_notes.rst, Core layout), so the 20 fF budget is missed and listed in signoff/pending. The redraw alone gave 959.7 MHz at slow_cold (7ddc219). After R18 to R20 and R24 took their share, tia_ac gives 886.5 MHz at slow_cold and 909.6 MHz at slow_hot, against the 950 MHz budget, also listed in signoff/pending.
   * - R18
     - The pair's tail kept 16 mV of saturation margin at slow_cold.
     - serious
     - A tail of lower density on its own gate voltage, from a local diode fed by a copy of nbias.
     - rgc_dc prints the tail's Vds - (Vgs - Vth), held by the row s2d_tail_headroom at 100 mV or more: 257, 110, 189 and 349 mV at tt, slow_cold, slow_hot and fast_cold.
   * - R19
     - Ripple on vdd reached the output with +14 to +18 dB at 100 MHz, because vrgc follows vdd through RD and its low-passed reference did not.
     - serious
     - The reference capacitor returns to an RC copy of the supply ripple on vrgc; the level-shift current comes from ibias (R24).
     - supply_ripple prints the worst output per volt of vdd from 1 MHz to 2 GHz with vrgc/vdd and vref/vdd, held by the row supply_rejection at 0 dB or less: -1.88, -0.40, -2.82 and -0.46 dB.
   * - R20
     - The model eye counted only the nominal chain's trimmed offset, about 0.1 mV. With 10 mV it was 68.9% at fast_cold.
     - serious
     - The eye counts the whole 10 mV at both polarities and keeps the worse; the post-amplifiers' gain was raised by about 1.4 dB each.
     - model gives 78.0, 83.8, 79.2 and 75.1% with 10 mV, against the stretch row's 70%.
   * - R21
     - CI took about 330 CPU-minutes on a shared 8-core machine and could not finish on 2 cores in 120 minutes.
     - serious
     - whole and calib_mm at a 100 ps step after a comparison with 10 ps at tt; CPU time measured and written in the README.
     - The judged figures at 100 ps match those at 10 ps within 0.0004 cycles, 0.00001 mW and 0.00016 mV (doc/corners.rst). The CI run of 505e319 took 45.0 CPU-minutes and 7 min 10 s on 8 cores. calib_mm still runs to 0.5 us, because its output settles after the half step with a time constant of about 40 ns, and the trimmed offset is read 175 ns after done.
   * - R22
     - Only the core is drawn, and the other leaves carry estimated wire loads that the core's extraction showed 3 to 15 times low.
     - serious
     - Every leaf drawn and judged alone in signoff/blocks.toml, the front end simulated with every leaf extracted, inter-block wire loads from a floorplan.
     - Every leaf is drawn by its own script in layout/, clean in DRC and matched in LVS, and judged alone in signoff/blocks.toml, and the floorplan (layout/floorplan.tcl) sets the wire loads between blocks. The front end simulates every leaf extracted, the DAC included, and every row holds: the bandwidth is 842.1 MHz at slow_cold against 800. The front end's area (53,351 against 45,000 um2) and the 900 MHz budget stay in signoff/pending after three recorded attempts each. Run: ``bash .ci/run`` on a clean clone of f75b9ca.
   * - R23
     - At 2.5 Gb/s the eye is closed, overload starts between 300 uA and 600 uA peak to peak, and the datasheet gave no sensitivity or supply rejection.
     - minor now
     - Steps 2 and 3 of the plan; the datasheet's sensitivity from the noise.
     - The 2.5 Gb/s mode is built (fourth round). A 127-bit PRBS7 burst at 2.5 Gb/s gives no bit error at every corner, with at least 35.1 mV of margin at the bit centres, and the datasheet gives the supply rejection at both rates and a sensitivity of 4.32 to 4.97 uA peak to peak at 1.25 Gb/s and 6.77 to 7.86 uA at 2.5 Gb/s (CI of 10cc000). The overload bench is left to the dynamic-range step.
   * - R24
     - A reference capacitor returned to vdd alone cannot reach 0 dB, because the level-shift current was a divider of vdd and moved the input node between about 2 and 6 MHz.
     - serious
     - The level-shift current from ibias through a cascoded mirror; the reference capacitor returns to a three-section RC ladder from vdd, because a single pole copy of RD lags vrgc's supply response.
     - The same supply_ripple row as R19. The shift now follows the rppd corner, and the booster margin is 156 mV at slow_cold against 144 mV before. The ladder's last section costs about 20 MHz at slow_cold (doc/design_notes.rst, Supply rejection).
   * - R25
     - Harder post-amplifier degeneration cannot give both 1.6 GHz and 66 dBohm.
     - serious
     - An equaliser cell with its own gain, switched by rate.
     - eq sits between the pair and pa1, drawn and extracted. At rate high the transimpedance is 71.65 dBohm or more at every corner and 66.60 dBohm at the fast, hot, low-supply crossing, and the bandwidth reaches 1345 MHz at slow_hot against 1600 (open in signoff/pending, R29) (CI of 10cc000).
   * - R26
     - A recalibration on a change of rate is lost when start arrives outside idle.
     - serious
     - Both modes calibrated after reset, start latched in any state.
     - The controller searches and stores a code for each rate in 28 cycles from busy to done, and start is latched in settling, either search, the wait, hold and idle. sar_tb toggles rate and start in every phase with no failure in 5894 checks, and whole changes the rate in the light and receives 127 bits at 2.5 Gb/s with no error at every corner (CI of 10cc000).
   * - R27
     - The locked post-amplifier peaking row would fail if pa1 became the equaliser.
     - serious
     - The equaliser is its own cell.
     - postamp_peaking holds on the drawn post-amplifier at the four corners in signoff/blocks.toml, at most 0.96 dB, with pa1 and pa2 unchanged (``bash .ci/run`` on a clean clone of 10cc000).
   * - R28
     - CI on 2 cores exceeds 120 minutes on the old figures, and mismatch runs in the blocks' configuration would add more.
     - serious
     - Nominal rows for the drawn blocks, calib_mm ending after done, and a CPU budget of 200 CPU-minutes in the README.
     - The blocks' configuration holds nominal rows at the four corners. The CI run of f75b9ca, with every block extracted and the blocks' configuration, took 176.5 CPU-minutes, about 88 minutes on 2 cores, against the README's budget of 200. calib_mm does not end early (R21).

Fourth round
------------

Before the 2.5 Gb/s mode was built, the plan's Step 2 was read again with the figures of every block drawn and extracted. R29 to R31 and R33 come from that reading, by arithmetic, and R32 from a larger mismatch sample than CI's. The results come from the clean-clone CI run of 10cc000 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R29
     - The chain falls 11.0 dB from 100 MHz to 1.6 GHz at slow_hot and 7.8 dB at fast_cold, while a degenerated pair's lift moves little between corners, so one lift cannot serve both, and a boost setting chosen by the bench's corner is not available to a host.
     - serious
     - One setting for every corner, no boost pin, a lift of 8.5 to 9 dB at slow_hot and 9.3 dB or less at fast_cold.
     - eq has one setting, and its rate-high peaking is 0.73 to 1.21 dB at the four corners and 1.42 dB at most at the crossings (doc/crossings.rst). The lift reached only 4.1 to 5.5 dB, because near 1.6 GHz the chain falls about 13 dB an octave and a degenerated pair lifts at most 6, so more lift raised the peaking at 0.5 to 0.8 GHz first. The rate-high bandwidth is 1345 MHz at slow_hot against 1600 and stands open in signoff/pending after three recorded attempts (doc/design_notes.rst, Equaliser).
   * - R30
     - An eq that takes 8 dB at 100 MHz leaves about 61.6 dBohm at the fast, hot, low-supply crossing, against 66.
     - serious
     - Lift from gain at high frequency; eq's rate-high gain at 100 MHz of -3.8 dB or more at that crossing.
     - eq gives -3.80 dB at 100 MHz at rate high at that crossing (eq_ac, doc/crossings.rst), and the row transimpedance_2g5_fast_hot_low gives 66.60 dBohm against 66. With ss devices and bcs passives at 85 C the rate-high chain gives 64.9 dBohm, which no row can hold and signoff/pending lists.
   * - R31
     - At rate high the DAC's range shrinks with eq's gain, while the offsets after eq do not, so some dice could not calibrate at 2.5 Gb/s though the fixed samples pass.
     - serious
     - eq near 0 dB at rate low and -3.8 dB or better at rate high; the half range covers the mean plus 4 sigma in both modes.
     - The DAC unit was raised to about 1.8 uA (doc/design_notes.rst, Calibration DAC). dac_coverage prints each of 40 samples' untrimmed offset over the half range at every corner in both modes, and the rows dac_coverage and dac_coverage_2g5 hold the mean plus and minus 3 sigma within plus and minus 0.75: at worst -0.570 at rate low and -0.603 at rate high, both at slow_cold.
   * - R32
     - Already at rate low the half range covered about 3 sigma of the untrimmed offset at slow_cold (36.9 mV sigma against 108 mV).
     - serious
     - As R31, at rate low too.
     - As R31. Before the larger unit the ratio's sigma was 0.279 over 40 samples at slow_cold, with one sample at -0.77 (doc/design_notes.rst). The trimmed offset stays within 3.99 mV at rate low and 3.23 mV at rate high over CI's six samples a corner, with at least 120.8 and 93.2 mV of DAC margin.
   * - R33
     - A second search in every calib_mm and whole run, a longer whole run and both rates in the AC benches would take CI past 200 CPU-minutes, and the per-bench budgets were never written.
     - serious
     - Each bench's share in the README; calib_mm ends soon after the last done; whole gives one PRBS7 period before the 2.5 Gb/s count; larger steps where nothing switches; comp_offset and dac_step made short.
     - comp_offset runs its trials at a 100 ps step and dac_step is one DC sweep, which give the same figures to one trial step and 0.01 mV (doc/corners.rst). calib_mm and whole step up to 1 ns between edges, and calib_mm reads the rate-high trim two cycles after done and the rate-low trim two cycles after eq_rate falls, ending 100 ns after done, not three cycles, because the rate-low code only returns to the DAC when the host's rate falls (doc/design_notes.rst, Calibration). The clean-clone CI run of 10cc000 took 171.5 CPU-minutes, about 86 minutes on 2 cores, and the README gives each bench's share.


Later findings
--------------

R34 and R35 came from runs outside CI after the fourth round.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R34
     - The loop benches' current ratio lacked its minus sign, so the booster margin read 77.4 deg.
     - minor
     - Ti = -i/(1 + i), tested on a known loop.
     - rgc_loop gives 68.4 deg or more (CI of 1215377).
   * - R35
     - A code found at 85 C leaves over 10 mV at 0 C, since the chain's gain outgrows the DAC step on cooling.
     - minor
     - The host recalibrates, input dark, after a temperature change.
     - Stated in the datasheet; not simulated.
