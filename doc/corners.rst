Figures at the corners
======================

The core (input stage and pair) is simulated as its extracted layout, and every other block as its schematic. The row figures below come from ``bash .ci/run`` on a clean clone of commit 43a64dd on 2026-12-22, which ended SIGNOFF PASS for the core and SIGNOFF OPEN for the front end. Each run's cells.spice in that CI run holds the core as extracted by Magic. The sign-off's own table words every florga row as "met on the schematic", because the other blocks are schematics. The clean-clone CI run of bada1ee on 2026-12-23, which added the model, the controller's bench and its flow, gave the same value for every row below. The schematic figures beside them come from ``signoff sim signoff/florga.toml tia_ac tia_noise rgc_dc startup calib_mm whole --schematic`` at the same commit.

The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives), slow_hot (ss, 1.14 V, 85 C, wcs passives) and fast_cold (ff, 1.26 V, 0 C, bcs passives). The crossings beyond them are in doc/crossings.rst.

Rows on the extracted core
--------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Limit
   * - Transimpedance at 100 MHz (dBohm)
     - 73.35
     - 77.26
     - 73.75
     - 71.95
     - at least 66
   * - Bandwidth, worse clock level (MHz)
     - 980.8
     - 886.4
     - 886.7
     - 1074.3
     - at least 800
   * - Peaking (dB)
     - 0.077
     - 0.083
     - 0.082
     - 0.067
     - at most 1.5
   * - Input noise (pA/rtHz)
     - 12.04
     - 10.56
     - 12.04
     - 12.58
     - at most 20
   * - Input resistance at 100 MHz (ohm)
     - 26.1
     - 24.5
     - 31.1
     - 24.2
     - at most 50 (stretch)
   * - Booster load margin (mV)
     - 371.4
     - 143.7
     - 240.7
     - 487.5
     - at least 100
   * - Start-up to 0.25 mV (cycles)
     - 36.1
     - 42.6
     - 43.2
     - 29.9
     - at most 50
   * - Calibration, busy to done (cycles)
     - 13
     - 13
     - 13
     - 13
     - at most 40
   * - Bit errors, 127-bit PRBS7
     - 0
     - 0
     - 0
     - 0
     - 0

The same rows on the schematic
------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Limit
   * - Transimpedance at 100 MHz (dBohm)
     - 73.37
     - 77.29
     - 73.78
     - 71.96
     - at least 66
   * - Bandwidth, worse clock level (MHz)
     - 1178.2
     - 1061.7
     - 1075.2
     - 1280.8
     - at least 800
   * - Peaking (dB)
     - 0.065
     - 0.066
     - 0.067
     - 0.060
     - at most 1.5
   * - Input noise (pA/rtHz)
     - 12.14
     - 10.71
     - 12.18
     - 12.65
     - at most 20
   * - Input resistance at 100 MHz (ohm)
     - 24.7
     - 23.0
     - 28.9
     - 23.3
     - at most 50 (stretch)
   * - Booster load margin (mV)
     - 371.4
     - 143.7
     - 240.7
     - 487.5
     - at least 100
   * - Start-up to 0.25 mV (cycles)
     - 35.9
     - 42.4
     - 42.9
     - 29.7
     - at most 50
   * - Calibration, busy to done (cycles)
     - 13
     - 13
     - 13
     - 13
     - at most 40
   * - Bit errors, 127-bit PRBS7
     - 0
     - 0
     - 0
     - 0
     - 0

The bandwidth is the worse of two AC runs, with the comparator clock held low and held high. Extraction costs about 17% of it, mostly from the wiring on vrgc, the input node and the booster output g1 (the extracted core holds 469 fF of wiring capacitance in all). The booster margin is the same in both, because rgc_dc reads an operating point.

Rows on blocks that are not drawn
---------------------------------

These benches hold no core, or hold rgc alone, so their figures are from schematics in the CI run of 43a64dd.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Limit
   * - Booster-loop phase margin (deg)
     - 77.5
     - 78.1
     - 77.9
     - 77.6
     - at least 45
   * - Input pole pair, frequency (GHz) and Q
     - 2.77, 0.58
     - 3.12, 0.50
     - 2.52, 0.56
     - 2.85, 0.63
     -
   * - Bias replica-loop phase margin (deg)
     - 83.9
     - 84.2
     - 84.6
     - 83.1
     - at least 45
   * - Comparator offset, sigma of 20 samples (mV)
     - 1.152
     - 1.092
     - 1.189
     - 1.181
     - at most 2
   * - Comparator decision at 1 mV, slowest sample (ns)
     - 3.32
     - 4.36
     - 5.24
     - 2.38
     -
   * - Comparator mean current (uA)
     - 79.1
     - 76.0
     - 72.5
     - 82.0
     -

rgc_loop breaks the booster loop inside a copy of the rgc schematic, so it can't run on the extracted core. The nested loops of the drawn core are judged instead by the peaking rows, tia_ac on the whole front end and core_ac on the core alone. core_ac, which loads the pair with reflp, pa1 and the DAC at mid code, gave 0.019, 0.033, 0.028 and 0.011 dB of peaking at tt, slow_cold, slow_hot and fast_cold on the extracted core, against 1.5 dB (``signoff run signoff/core.toml --only spec`` at commit cf041bf, after the DAC was added to that bench).

Every one of the 80 comparator samples gave a value.

Mismatch rows
-------------

calib_mm runs each corner with six fixed-seed samples of the whole front end, from a settled operating point, with the controller built for a settle count of 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed offset (mV)
     - Signed residual after calibration (mV)
     - Least DAC margin (mV)
   * - tt
     - 7.24, -17.42, 17.00, 22.60, 2.84, 10.95
     - 1.79, 1.59, -1.23, -1.82, 0.16, -0.05
     - 62.9
   * - slow_cold
     - 10.06, -22.93, 24.06, 33.26, 2.71, 16.17
     - 0.27, 3.14, -1.82, -0.28, -0.62, -0.78
     - 72.6
   * - slow_hot
     - 6.87, -17.04, 15.83, 20.91, 3.25, 10.46
     - 1.87, 0.65, -0.53, -0.93, -1.80, 0.42
     - 58.5
   * - fast_cold
     - 6.87, -16.60, 16.10, 21.59, 2.77, 10.10
     - 1.29, 0.05, 0.18, -0.16, 0.01, -1.23
     - 65.0

The residual straddles zero at every corner, and its largest magnitude is 3.14 mV (slow_cold, sample 2) against 10 mV. The schematic run gave at most 2.35 mV. The whole-circuit bench read the reference 0.067 to 0.107 mV from its final value at the MSB decision, and 0.15 mV of residual at tt.

Whole circuit
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Smallest zero and one margins at the bit centres (mV)
     - 43.6, 42.4
     - 67.9, 67.2
     - 45.6, 45.2
     - 36.6, 35.3
   * - Mean power from done to the end of the run (mW)
     - 6.99
     - not a row
     - not a row
     - not a row

The power row is held at tt only. The schematic run gave 6.18, 6.30 and 7.76 mW at slow_cold, slow_hot and fast_cold.

Run time
--------

Each ngspice run is single-threaded, and up to eight runs share the eight cores. The times below are the wall time of each run in the CI run of 43a64dd, from the file times of its deck and its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of one run
   * - whole
     - 4
     - 701 to 717 s
   * - calib_mm
     - 24
     - 205 to 271 s
   * - comp_offset
     - 80
     - 14 to 18 s
   * - startup
     - 4
     - 8 to 9 s
   * - tia_ac, tia_noise, rgc_dc, rgc_loop, bias_loop
     - 21
     - 4 s or less

CI took 26 min 38 s, of which the spec check of the front end took 1571 s. The run of bada1ee, with the model at four corners, sar_tb and sar_flow added, took 25 min 59 s, of which that check took 1524 s. The whole-circuit corners set its length, and each now takes about 12 minutes against about 5 in the first cut, because the extracted core and the larger comparator lengthen every time step.
