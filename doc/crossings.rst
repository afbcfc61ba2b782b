Crossings
=========

Beyond the four sign-off corners, the specification's ranges allow fast devices at the low supply and the hot end, and passives that move against the devices. We ran each block's shortest bench once at those crossings with ``make crossings``, beside slow_cold. CI does not run them. The corners are defined in crossings/florga_crossings.toml.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Passives
     - Supply
     - Temperature
   * - slow_cold (reference)
     - ss
     - wcs
     - 1.14 V
     - 0 C
   * - fast_hot_low
     - ff
     - bcs
     - 1.14 V
     - 85 C
   * - slow_bcs
     - ss
     - bcs
     - 1.14 V
     - 0 C
   * - slow_bcs_hot
     - ss
     - bcs
     - 1.14 V
     - 85 C
   * - fast_wcs
     - ff
     - wcs
     - 1.26 V
     - 0 C

Results
-------

Every figure below comes from ``make crossings`` at commit 2dd11a8 (extracted core, every other block on its schematic). The loop phase margins of that run are left out, because its loop benches took the double injection's current ratio with the wrong sign (doc/design_notes.rst, Loop-gain benches), and rgc_loop and bias_loop were not run again at the crossings. The nominal run is given for the row benches. chain_ac, dac_step and comp_offset carry no row at these corners and ran as five mismatch samples each, so their ranges over the samples are given.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - slow_bcs_hot
     - fast_wcs
     - Limit
   * - Transimpedance at 100 MHz (dBohm)
     - 77.26
     - 67.69
     - 70.24
     - 66.71
     - 78.79
     - at least 66
   * - Bandwidth, worse clock level (MHz)
     - 886.4
     - 1027.5
     - 1008.7
     - 990.9
     - 936.0
     - at least 800
   * - Peaking (dB)
     - 0.083
     - 0.066
     - 0.065
     - 0.063
     - 0.087
     - at most 1.5
   * - Input noise (pA/rtHz)
     - 10.56
     - 14.33
     - 12.66
     - 14.57
     - 10.51
     - at most 20
   * - Input resistance at 100 MHz (ohm)
     - 24.5
     - 34.4
     - 22.1
     - 27.7
     - 26.9
     - at most 50 (stretch)
   * - Input pole pair (GHz, Q)
     - 3.12, 0.50
     - 2.37, 0.63
     - 3.40, 0.47
     - 2.71, 0.54
     - 2.67, 0.65
     -
   * - Booster load margin (mV)
     - 143.7
     - 397.9
     - 129.8
     - 224.1
     - 513.7
     - at least 100
   * - Start-up to 0.25 mV (cycles)
     - 42.6
     - 29.9
     - 30.1
     - 30.5
     - 42.5
     - at most 50
   * - Comparator offset, sigma of 5 samples (mV)
     - 0.75
     - 1.28
     - 0.79
     - 0.98
     - 0.87
     - at most 2 (20 samples in CI)
   * - Comparator decision at 1 mV (ns)
     - 4.23 to 4.34
     - 3.46 to 3.55
     - 3.91 to 4.00
     - 4.70 to 4.82
     - 2.54 to 2.60
     -
   * - chain_ac gain, s2d to output (dB)
     - 18.3 to 19.8
     - 10.4 to 11.7
     - 12.9 to 14.5
     - 9.5 to 10.7
     - 19.6 to 21.2
     -
   * - chain_ac bandwidth (MHz)
     - 1124 to 1133
     - 1265 to 1275
     - 1259 to 1270
     - 1259 to 1275
     - 1117 to 1129
     -
   * - dac_step LSB at the pair's outputs (mV)
     - 1.04 to 1.17
     - 1.12 to 1.21
     - 1.05 to 1.16
     - 1.06 to 1.14
     - 1.26 to 1.40
     -
   * - dac_step half step (LSB)
     - 0.489 to 0.512
     - 0.492 to 0.514
     - 0.492 to 0.514
     - 0.496 to 0.515
     - 0.490 to 0.510
     -
   * - dac_step worst DNL (LSB)
     - 0.11 to 0.33
     - 0.10 to 0.29
     - 0.10 to 0.38
     - 0.07 to 0.37
     - 0.09 to 0.28
     -

Failures and fixes
------------------

- The first run of the crossings (at commit e921456) gave 63.7 dBohm at fast_hot_low and, with 1.14 V and 85 C applied to ss devices and bcs passives, 65.8 dBohm, both against 66. The post-amplifiers had been taken down to about +0.5 dB each, which left no room for low resistors and weak hot devices together. Their loads were raised from 2.5 to 3.3 um, and the run above is the one after that change. The design notes give the steps.
- fast_hot_low is kept as a row of signoff/florga.toml (transimpedance_fast_hot_low, the fast_cold devices and passives at 1.14 V and 85 C). slow_bcs_hot cannot be held the same way, because a row can change the supply and temperature of a corner but not its passives, so it is listed in signoff/pending with its figure.
- The slowest comparator decision, 4.8 ns at slow_bcs_hot, is inside the 8 ns at which the offset bench reads it. The 5 ns target of the plan applies at slow_cold, where it is 4.3 ns.

Equaliser
---------

eq's own bench (eq_ac) and tia_ac at both rates were run at the crossings with every block extracted, eq included (``signoff sim crossings/florga_crossings.toml eq_ac tia_ac --corner fast_hot_low,slow_bcs,slow_bcs_hot,fast_wcs`` at 260cce8, nominal). The plate pull-downs added after it move the four sign-off corners by 2 MHz and 0.02 dB at most, and the reference's larger last capacitor (C4) moves the bandwidth by less than 1 MHz. Neither was run at the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - slow_bcs
     - slow_bcs_hot
     - fast_wcs
     - Limit
   * - Transimpedance at 100 MHz, rate low (dBohm)
     - 69.26
     - 71.29
     - 67.36
     - 82.15
     - at least 66
   * - Same, rate high (dBohm)
     - 66.60
     - 68.65
     - 64.87
     - 79.13
     - at least 66
   * - Bandwidth, rate low (MHz)
     - 1055
     - 1036
     - 1068
     - 920
     - at least 800
   * - Same, rate high (MHz)
     - 1474
     - 1541
     - 1508
     - 1425
     - at least 1600
   * - Peaking, rate high (dB)
     - 0.74
     - 0.51
     - 0.60
     - 1.42
     - at most 1.5
   * - eq's gain at 100 MHz, rate low and rate high (dB)
     - -1.14, -3.80
     - -0.74, -3.39
     - -1.26, -3.77
     - 0.28, -2.75
     -
   * - eq's lift at 1.6 GHz, rate high (dB)
     - 4.21
     - 4.28
     - 4.15
     - 5.45
     -
   * - eq's output common mode (V) and current (mA)
     - 0.890, 0.817
     - 0.911, 0.754
     - 0.904, 0.769
     - 0.964, 0.806
     -

- With eq's capacitor C2 at 6.7 um, the rate-high peaking reached 1.52 dB at fast_wcs, where fast devices meet high resistors and eq lifts most (the same command at 2a66eb9). C2 went to 6.4 um, which gives the 1.42 dB above and costs about 10 MHz of rate-high bandwidth at the slow corners.
- At slow_bcs_hot the rate-high transimpedance is 64.87 dBohm against 66. Low resistors and weak hot devices leave the rate-low chain 1.4 dB above 66, and eq takes 2.5 dB more at rate high. A lower degeneration at rate high (R3 and R4 at 4.1 in place of 4.89 um, tried in a copy of 2a66eb9) gave 65.68 dBohm there, and took the rate-low bandwidth at slow_cold to 885 MHz and the rate-high one at slow_hot to 1274 MHz, so it was not kept. The case stands in signoff/pending, because no row can set a corner's passives.
- The bandwidth at rate high misses 1600 MHz at every crossing, as at the four corners (signoff/pending).
