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

One CI run must stay within 200 CPU-minutes, so that a machine with 2 cores finishes inside 120 minutes. Every ngspice run is single-threaded (signoff's .spiceinit sets num_threads=1). The CPU times below are user plus system time from ``/usr/bin/time -v`` around one ``signoff sim`` call on this 8-core machine, with at most two of our runs at once while other work shared the machine. They include signoff's own work for that call, which is about 2 s.

Time step of the long transients
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without TMAX, ngspice never steps further than TSTEP, so ``tran 10p`` held the whole bench, calib_mm and comp_offset at 10 ps through every quiet stretch. whole and calib_mm now take 100 ps. The fine runs below are at commit 46080ca, the coarse ones at 9276e09 (whole also at 765e0bd, with the same deck), all at tt on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 ps
     - 100 ps
     - Row
   * - whole, busy to done (cycles)
     - 12.9999
     - 13.0003
     - at most 40
   * - whole, bit errors
     - 0
     - 0
     - 0
   * - whole, mean power from done (mW)
     - 6.98722
     - 6.98723
     - at most 10
   * - whole, zero and one margins (mV)
     - 43.586, 42.365
     - 43.578, 42.366
     -
   * - whole, residual after calibration (mV)
     - 0.1454
     - 0.1454
     -
   * - whole, CPU time (s)
     - 640
     - 155
     -
   * - calib_mm nominal, trimmed offset (mV)
     - 0.08941
     - 0.08949
     - at most 10
   * - calib_mm nominal, DAC margin (mV) and code
     - 86.1277, 31
     - 86.1277, 31
     - at least 0
   * - calib_mm nominal, CPU time (s)
     - 227
     - 45
     -
   * - calib_mm samples 1 and 2, trimmed offset (mV)
     - 1.78840, 1.59293
     - 1.78845, 1.59308
     - at most 10
   * - calib_mm samples 1 and 2, DAC margin (mV)
     - 73.8518, 62.9410
     - 73.8518, 62.9410
     - at least 0
   * - calib_mm samples 1 and 2, codes
     - 29, 38
     - 29, 38
     -
   * - calib_mm samples 1 and 2, CPU time of both (s)
     - 314
     - 75
     -

The runs were ``signoff sim signoff/florga.toml whole --corner tt -j 1``, ``signoff sim signoff/florga.toml calib_mm --corner tt --samples 0 -j 1`` (nominal) and ``signoff sim signoff/florga.toml calib_mm --corner tt --samples 2 -j 2``. The fine two-sample run was made in an export of 46080ca (``git archive``) after ``make all`` there. Every figure that a row judges agrees within 0.0004 cycles, 0.00001 mW, 0.00016 mV of trimmed offset and 0.0001 mV of DAC margin, and the bit errors and codes are equal. The eye margins, which no row judges, move by 0.008 mV at most. The fine whole run shared the machine with the fine calib_mm run, and the 155 s of the coarse one is a run alone (161 s beside another).

comp_offset keeps 10 ps. Its 20 trip points at tt were identical at 50 and 100 ps except sample 2, which moved by one search step (31 uV, from 1.6932 to 1.7245 mV), and the sigma moved from 1.1523 to 1.1547 mV. The decision time at 1 mV came out 25 to 30 ps shorter. A coarser step therefore moves a judged figure, and the bench's 15 s a run is affordable. These were ``signoff sim signoff/florga.toml comp_offset --corner tt -j 1`` on the deck of 9276e09 and on that deck with ``tran 100p`` (66 s for 20 runs) and ``tran 50p`` (86 s), against 297 s at 10 ps.

End of calib_mm
~~~~~~~~~~~~~~~

With the controller built for a settle count of 2, busy rises at 45 ns and done at 305 ns (13 cycles). We tried ending calib_mm 45 ns after done and reading the trimmed output two cycles after done (commit bb52cbc, nominal at 10 ps, 142 s). The trimmed offset then read 0.0348 mV against 0.0894 mV at 480 ns. A trace of the fine run shows why. The output follows the half step with a tail of about 40 ns, and is still 0.005 mV from its final value at 480 ns. The bench therefore still runs to 500 ns, and reads the trimmed output 175 ns after done, in place of at a fixed 480 ns. A run in which done never rises fails at the measurement of done, as before, and a done later than 325 ns now fails too, because the read falls past the end. Ending at 350 ns would save about 20 s a run at 100 ps (34 s against 54 s, nominal, the deck of bb52cbc at 100 ps run directly in ngspice), or 8 CPU-minutes in CI.

Start order
~~~~~~~~~~~

signoff's help does not say in which order runs start, and signoff starts them in the order of the [[spec]] rows, as its source in /opt/signoff shows. The rows of the locked limits file come first and the configuration's own rows after them. Each row's runs are queued corner by corner, each corner's samples in turn, and a run that an earlier row already needs is not queued again. The order of the [[bench]] entries sets nothing, and ``minutes`` is only a bench's time-out. So the runs start with tia_ac, tia_noise, rgc_loop, rgc_dc and startup, then the 80 comp_offset runs and the 24 calib_mm runs, and the four whole runs come after them. They can't be moved forward without reordering the locked rows, so we left the [[bench]] entries as they were. On 8 cores the runs queued ahead of whole take about 4.5 minutes, and whole now takes about 2.6 minutes a corner, so its late start costs a few minutes of wall time and no CPU time.

CPU time of one CI run
~~~~~~~~~~~~~~~~~~~~~~

Each bench was run once at tt with the decks of commit 9276e09, one at a time beside at most one other run of ours. Runs per CI are corners times samples, with the reruns of the planted faults. The degeneration-capacitor fault reruns tia_ac and the level-shifter fault reruns rgc_dc at four corners, the read-early fault reruns sar_tb once, and tia_ac also runs at the fast, hot, low-supply crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs per CI
     - CPU time of one run (s)
     - In all (CPU-min)
   * - comp_offset
     - 80 (4 x 20)
     - 14.9
     - 19.8
   * - calib_mm
     - 24 (4 x 6)
     - 37.2
     - 14.9
   * - whole
     - 4
     - 155.3
     - 10.4
   * - sar_flow
     - 1
     - 86.0
     - 1.4
   * - tia_ac
     - 9 (4, one crossing, 4 fault)
     - 6.7
     - 1.0
   * - startup
     - 4
     - 9.7
     - 0.6
   * - sar_tb
     - 2 (1, 1 fault)
     - 17.4
     - 0.6
   * - model
     - 4
     - 6.7
     - 0.4
   * - rgc_dc
     - 8 (4, 4 fault)
     - 2.5
     - 0.3
   * - tia_noise
     - 4
     - 3.7
     - 0.2
   * - bias_loop
     - 4
     - 1.4
     - 0.1
   * - rgc_loop
     - 4
     - 1.2
     - 0.1
   * - make all, script tests, core.toml, fault builds
     - 1
     - 42
     - 0.7
   * - Sum
     -
     -
     - 50.6 of 200

The last row is ``make all`` in a fresh export (17.3 s), the four script suites of ``make test`` (``tclsh tests/measure.test``, ``model.test``, ``plots.test`` and ``logic.test``, 0.7 s together, with two plot tests failing because gnuplot is not installed on this machine), ``signoff run signoff/core.toml`` (20.5 s, SIGNOFF PASS) and ``make netlist layout`` twice for the faults' builds (1.9 s each). The checks of signoff/florga.toml other than its benches (extraction, LVS, lock) are not in the sum. In the core's run all of them together with core_ac and its fault took 20.5 s. comp_offset's runs were 20 samples in one call, calib_mm's were two samples two at a time, and sar_tb and sar_flow use two cores for part of their run. The other corners were not timed.

The CPU time of a run depends on what else the machine runs. The fine calib_mm run took 227 s nominal beside the whole run, and 157 s a sample two at a time. CI on a clean clone of 59b251f took about 330 CPU-minutes on a machine shared with other runs, where the same benches at the fine step add up to 125 CPU-minutes here (whole, calib_mm and comp_offset alone). A shared machine that doubles these times still stays inside the budget.

Before the change, the CI run of 43a64dd took 26 min 38 s on 8 cores, with the whole runs at 701 to 717 s and calib_mm at 205 to 271 s of wall time each.
