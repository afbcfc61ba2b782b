Records
=======

These runs are too long for CI, so they use the Verilog-A model (model/florga.va) and are started by make targets. The model is fitted afresh in each run, block by block, from an AC run of the transistor chain at the same corner with the core extracted, exactly as the model bench does in CI (benches/model.tcl). Every record below was run at commit f3269cb on 2026-12-23, and every run ended without a failed simulation.

The records below describe the front end before the equaliser, the larger DAC unit and the second search, and have not been run again in full since. The model and the calibration record now carry eq at both rates and the controller's two searches. A short calibration record at tt, with eq as a schematic, gave for 8 offsets (a6525b6) 28 cycles from busy to done, residuals within 2.79 mV at rate low and 2.00 mV at rate high, and one offset that the drawn comparator's own offset (-0.34 mV) left 1.125 units from zero (doc/design_notes.rst, Verilog-A model).

Long eye and bathtub
--------------------

``make record_eye`` sends 10,160 bits (80 PRBS7 periods) of 20 uA peak to peak at 1.25 Gb/s through the model, after the same four periods of settling as the whole-circuit bench. The bathtub is the mean bit error ratio of the counted bits against the sampling phase, for Gaussian noise of the model's output noise (.noise of the model from 1 MHz to 20 GHz, with the input noise density of the transistors at that corner). The width is that of the phases at or below 1e-12, in unit intervals. The first four columns take the model's offset as the trimmed offset of the nominal chain (0.10 to 0.14 mV), and the last two as the specification's 10 mV limit on the trimmed offset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye opening (%)
     - Swing (mV)
     - Output noise (mV rms)
     - Bathtub width (UI)
     - Eye at 10 mV (%)
     - Bathtub at 10 mV (UI)
   * - tt
     - 91.6
     - 92.2
     - 1.81
     - 0.771
     - 73.7
     - 0.729
   * - slow_cold
     - 92.8
     - 146.2
     - 2.39
     - 0.833
     - 81.9
     - 0.792
   * - slow_hot
     - 92.9
     - 97.8
     - 1.81
     - 0.812
     - 75.3
     - 0.708
   * - fast_cold
     - 90.1
     - 78.4
     - 1.68
     - 0.729
     - 68.9
     - 0.708

The long record agrees with the 127-bit eye of the model bench within 0.3 points, so the shorter burst in CI already holds nearly all of the intersymbol interference of the sequence. With the whole 10 mV of allowed offset the eye stays open by 68.9% or more, which is below the 70% stretch row at fast_cold only. The calibration residuals actually measured (doc/corners.rst) are at most a third of that limit.

The 10 mV columns above take the offset at positive polarity only. The model bench now runs both polarities and keeps the worse, and ``make record_eye`` does the same for its limit record. The negative polarity closes the eye more, to 64.5% at fast_cold on the circuit of these records (``signoff sim signoff/florga.toml model --corner fast_cold`` at df8064a). These records have not been run again since.

Calibration over 520 offsets
----------------------------

``make record_calibration`` calibrates the model chain 520 times at each corner. The offsets are spread evenly across the DAC's reach at the output (plus and minus 63 units, in steps of 0.24 unit, so every position between two codes is met). The comparator is on transistors and the controller runs through d_cosim with a settle count of 2, as in calib_mm, behind the kit's buffers. The comparator has no mismatch in these runs, so its own offset is not in the residual.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit at the output (mV)
     - Largest residual (mV)
     - Largest residual (units)
     - Outside one unit
     - Failed runs
     - Cycles, busy to done
   * - tt
     - 1.382
     - 1.379
     - 0.998
     - 0
     - 0
     - 13
   * - slow_cold
     - 1.663
     - 1.660
     - 0.998
     - 0
     - 0
     - 13
   * - slow_hot
     - 1.266
     - 1.263
     - 0.998
     - 0
     - 0
     - 13
   * - fast_cold
     - 1.419
     - 1.416
     - 0.998
     - 0
     - 0
     - 13

At every corner the residual runs from minus to plus one unit with a mean of zero, as the switched half step intends. Each run's offset, final code, residual and cycle count are in calibration_record.txt of its run folder (build/records/calibration).

Model bandwidth under a circuit fault
-------------------------------------

``make record_fault`` runs the model bench on a copy of the committed tree with tests/faults/degeneration_cap_left_out.patch applied, and on the clean tree beside it. Without its degeneration capacitor each post-amplifier loses the zero that cancels its load pole, and the bandwidth falls below the specification's 800 MHz at three corners. The model follows the transistors down.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, clean (MHz)
     - Model, clean (MHz)
     - Transistors, fault (MHz)
     - Model, fault (MHz)
     - Model error, fault (%)
   * - tt
     - 980.5
     - 958.1
     - 734.5
     - 782.6
     - 6.5
   * - slow_cold
     - 886.4
     - 860.9
     - 638.5
     - 686.2
     - 7.5
   * - slow_hot
     - 886.7
     - 868.9
     - 664.5
     - 714.4
     - 7.5
   * - fast_cold
     - 1074.1
     - 1051.9
     - 818.7
     - 864.9
     - 5.6

The model's error grows from about 2% to 6.5% under the fault, because the post-amplifier fits of fixed order place the load pole less well once its zero is gone. CI plants the same patch and expects the bandwidth row to fail (tia_ac, 664 MHz at slow_hot and 732 MHz at tt in a trial run of the patched tree with ``signoff sim signoff/florga.toml tia_ac --corner slow_hot,tt``).
