Figures at the corners
======================

Every figure below is from the schematic, with every block on transistors. The row benches were run by ``bash .ci/run`` on a clean clone of commit 9cb5cf0 on 2026-12-22, which ended SIGNOFF OPEN. An earlier run on a clean clone of b579f3c gave the same figures except for rgc_loop and rgc_dc, whose benches took the real next stage in place of a capacitor between the two runs. The block benches chain_ac and dac_step carry no row, so CI does not run them, and their figures come from ``signoff sim signoff/florga.toml BENCH --corner CORNER`` at b579f3c, whose chain_ac and dac_step decks are unchanged since.

The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives), slow_hot (ss, 1.14 V, 85 C, wcs passives) and fast_cold (ff, 1.26 V, 0 C, bcs passives).

Rows
----

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Limit
   * - Transimpedance at 100 MHz (dBohm)
     - 72.97
     - 76.60
     - 73.24
     - 71.68
     - at least 66
   * - Bandwidth, worse clock level (MHz)
     - 927.8
     - 774.0
     - 814.4
     - 1001.5
     - at least 800
   * - Peaking (dB)
     - 0.023
     - 0.056
     - 0.056
     - 0.037
     - at most 1.5
   * - Input noise (pA/rtHz)
     - 26.8
     - 19.8
     - 24.1
     - 29.2
     - at most 20
   * - Input resistance at 100 MHz (ohm, stretch)
     - 18.4
     - 47.6
     - 37.1
     - 14.8
     - at most 50
   * - Booster-loop phase margin (deg)
     - 74.0
     - 116.8
     - 90.2
     - 70.8
     - at least 45
   * - Booster load saturation margin (mV)
     - 63
     - -117
     - -62
     - 106
     - at least 100
   * - Start-up to 0.25 mV (cycles)
     - 33.6
     - 36.0
     - 39.4
     - 28.6
     - at most 50
   * - Comparator offset, 20 samples (mV sigma)
     - 3.24
     - not measured
     - not measured
     - 2.69
     - at most 2
   * - Trimmed offset, worst of 6 samples (mV)
     - 11.35
     - 10.01
     - 7.64
     - 9.95
     - at most 10
   * - DAC margin, least of 6 samples (mV)
     - 89.8
     - 90.2
     - 84.9
     - 93.9
     - at least 0
   * - Calibration, busy to done (cycles)
     - 13
     - 13
     - 13
     - 13
     - at most 40
   * - Bit errors of the 127 counted bits
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Smallest zero and one margins (mV)
     - 41.2, 40.3
     - 61.8, 61.8
     - 42.7, 42.6
     - 35.1, 34.1
     -
   * - Mean supply power over the whole run (mW)
     - 6.57
     - 5.78
     - 5.87
     - 7.32
     - at most 10 at tt

The bandwidth is the worse of two AC runs, one with the comparator clock held low and one held high. Held low it is 1005 MHz at tt and 829 MHz at slow_cold.

The comparator's offset bench gave no decision time at 1 mV in 6 samples at tt, 8 at slow_cold, 19 at slow_hot and none at fast_cold, so the sign-off gives no comparator figure (the same in both runs). Its trip search reads a decision that comes after the 8.5 ns sampling instant as a low output. At slow_cold and slow_hot the spread of its results (8.2 and 28.4 mV) therefore measures slow decisions, not offset, and is not given here. The tt and fast_cold sigmas were computed from the offset_mv lines of the CI run's logs, as the sample standard deviation of the 20 results. At tt, the samples without a decision time make that figure uncertain too.

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - chain_ac: gain from the rgc output level (dB)
     - 19.64
     - 23.13
     - 19.38
     - 19.11
   * - chain_ac: bandwidth (MHz)
     - 962
     - 901
     - 924
     - 1001
   * - chain_ac: s2d pole (MHz)
     - 1357
     - 1224
     - 1253
     - 1478
   * - chain_ac: reference low-pass time constant (ns)
     - 75.1
     - 90.4
     - 91.8
     - 60.7
   * - chain_ac: chain current (mA)
     - 4.84
     - 4.48
     - 4.62
     - 5.11
   * - dac_step: step on the pair outputs (mV)
     - 1.18
     - 1.08
     - 1.08
     - 1.30
   * - dac_step: code 32 (mV)
     - -0.043
     - -0.043
     - -0.040
     - -0.047

Run time
--------

Each ngspice run is single-threaded. The times below, from the b579f3c run, are the wall time of each run, from the file times of its deck and its log, with up to eight runs sharing the eight cores of the CI machine. That CI run took 11 min 42 s, of which the sign-off's spec check took 683 s. The 9cb5cf0 run took 10 min 9 s (spec check 590 s), with each whole-circuit corner near 290 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a corner
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - whole
     - 1
     - 331 s
     - 336 s
     - 341 s
     - 346 s
   * - calib_mm
     - 6
     - 456 s (78 s at most)
     - 468 s (84 s)
     - 498 s (93 s)
     - 581 s (104 s)
   * - comp_offset
     - 20
     - 172 s (11 s at most)
     - 170 s (9 s)
     - 169 s (11 s)
     - 154 s (10 s)
   * - startup
     - 1
     - 4 s
     - 5 s
     - 4 s
     - 5 s
   * - tia_ac, tia_noise, rgc_loop, rgc_dc
     - 1 each
     - 2 s or less each
     - 2 s or less each
     - 2 s or less each
     - 2 s or less each
   * - chain_ac, dac_step (outside CI)
     - 1 each
     - 2 s, 5 s
     - 2 s, 4 s
     - 2 s, 2 s
     - 2 s, 3 s

The whole-circuit run sets the length of CI, because its four corners run side by side and each takes between five and six minutes. The mismatch runs of calib_mm add about 2000 s of CPU time, spread over the other cores.
