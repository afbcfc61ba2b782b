Figures at the corners
======================

The row figures come from ``bash .ci/run`` on a clean clone of commit 505e319 on 2026-12-23, which ended SIGNOFF PASS for the core and for the front end. The core (input stage and pair) is simulated as its extracted layout, and every other block as its schematic. The sign-off's own table words every florga row as "met on the schematic", because the other blocks are schematics. The table of every row at every corner is the datasheet's (results_florga.rst, written by ``make datasheet_tables`` from that run), and is not repeated here. The schematic figures of the earlier design (43a64dd) were not run again for this one.

The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives), slow_hot (ss, 1.14 V, 85 C, wcs passives) and fast_cold (ff, 1.26 V, 0 C, bcs passives). The crossings beyond them are in doc/crossings.rst, which was not run again for this design.

Signal path
-----------

The bandwidth is the worse of two AC runs, with the comparator clock held low and held high. It is 989, 887, 910 and 1078 MHz at tt, slow_cold, slow_hot and fast_cold, with at most 0.14 dB of peaking. The drawn core alone, loaded by reflp, pa1 and the DAC at mid code (core_ac), gives 0.012, 0.023, 0.019 and 0.006 dB of peaking.

rgc_loop breaks the booster loop inside a copy of the rgc schematic, so it can't run on the extracted core. Its phase margin is 69.1, 69.9, 69.6 and 68.4 deg (clean-clone CI run of 1215377), and it gives an input pole pair of 2.96, 3.19, 2.52 and 3.23 GHz with Q of 0.58, 0.53, 0.59 and 0.61. The nested loops of the drawn core are judged by the peaking rows.

The pair's tail keeps 257, 110, 189 and 349 mV of Vds - (Vgs - Vth), and vdd ripple reaches the output with -1.88, -0.40, -2.82 and -0.46 dB at worst between 1 MHz and 2 GHz.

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
     - 24.31, 3.83, 9.05, -19.94, -27.51, -22.08
     - 2.41, 0.93, 1.56, 1.37, -0.22, -0.38
     - 82.3
   * - slow_cold
     - 30.73, 3.89, 14.36, -27.27, -33.66, -27.97
     - -0.59, 0.27, -0.21, 3.80, -0.52, -1.50
     - 96.6
   * - slow_hot
     - 23.43, 4.54, 7.39, -18.13, -27.55, -20.85
     - 0.15, 1.89, 0.64, 0.91, 0.55, -1.28
     - 73.7
   * - fast_cold
     - 23.86, 3.03, 8.94, -19.58, -25.99, -21.59
     - 1.26, 3.84, 1.18, 2.60, -1.80, 0.85
     - 86.3

The residual straddles zero at every corner, and its largest magnitude is 3.84 mV (fast_cold, sample 2) against 10 mV. The untrimmed offsets are larger than in the earlier design, because the post-amplifiers now have more gain. Every one of the 80 comparator samples gave a value, with a sigma of at most 1.19 mV (slow_hot).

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
     - 67.0, 67.0
     - 104.5, 101.6
     - 70.8, 68.6
     - 58.8, 58.0
   * - Reference from its final value at the MSB decision (mV)
     - 0.046
     - 0.029
     - 0.024
     - 0.057
   * - Mean power from done to the end of the run (mW)
     - 7.35
     - 6.40
     - 6.50
     - 8.31

The power row is held at tt only. Calibration takes 13 cycles from busy to done at every corner, and no bit of the burst is wrong.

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

comp_offset first kept 10 ps. Its 20 trip points at tt were identical at 50 and 100 ps except sample 2, which moved by one search step (31 uV, from 1.6932 to 1.7245 mV), and the sigma moved from 1.1523 to 1.1547 mV. The decision time at 1 mV came out 25 to 30 ps shorter. These were ``signoff sim signoff/florga.toml comp_offset --corner tt -j 1`` on the deck of 9276e09 and on that deck with ``tran 100p`` (66 s for 20 runs) and ``tran 50p`` (86 s), against 297 s at 10 ps.

With every block drawn, comp_offset took about a third of CI's CPU time, so it now runs at 100 ps. At slow_hot over 20 samples the sigma is 0.7496 mV at 100 ps and at 50 ps against 0.7525 mV at 10 ps, 3 of the 20 trip points move by one search step (31 uV) and the others not at all, and the slowest 1 mV decision is 4910 ps against 4928 ps. The 20 runs took 174 s of CPU time at 100 ps, 243 s at 50 ps and 896 s at 10 ps (``signoff sim signoff/florga.toml comp_offset --corner slow_hot`` on the deck of 37a3694 and that deck with the two coarser steps). The change is within the search's own resolution, which the row's 2 mV limit does not feel.

dac_step now steps every code through one DC sweep, each point starting from the last, in place of a 2.56 us transient. At slow_cold the largest step is 7.2323 mV against 7.2319 mV in the transient and the mean step at the pair 1.8860 against 1.8849 mV, for 30 s of CPU time against 412 s (``signoff sim signoff/blocks.toml dac_step --corner slow_cold`` on the decks of 18520d7 and 37a3694). The transient read each code 2 ns before the next edge, where the output still moved, so the sweep reads settled outputs.

dac_coverage reads codes 32 and 0 at both rates through one DC sweep, so only its first point needs a full operating point. Over the 160 samples of the four corners every figure agrees with the four separate operating points of the clean-clone CI run of 1215377 within a relative 1.5e-5, and the rows give the same -0.5703623 and -0.603075 (``signoff sim signoff/florga.toml dac_coverage --corner tt,slow_cold,slow_hot,fast_cold`` on the deck of b6bbeef). The run deck of tt sample 1 takes 4.2 s of CPU time in ngspice against 10.5 s.

A relative tolerance of 1e-3 in calib_mm, in place of the configuration's 1e-4, halved its CPU time (113 s against 234 s in ngspice for the run deck of tt sample 1) but was not taken. At fast_cold sample 5 both searches ended one code higher, with 4.35 mV of trimmed offset at rate low against 1.26 mV, while every other figure of the 24 samples agreed within 2 uV (``signoff sim signoff/florga.toml calib_mm`` at the four corners with ``.option reltol=1e-3`` added to the deck of 9149d15, against the clean-clone CI run of 1215377).

calib_mm and whole step up to 1 ns between edges (``tran 100p STOP 0 1n``). At tt, nominal, calib_mm gave every figure to five digits against the 100 ps step in 133 s against 193 s, and whole every figure to four digits in 565 s against 650 s (``signoff sim signoff/florga.toml calib_mm --corner tt --samples 0`` and ``whole --corner tt``, on the circuit of 51f6cc7 with the two decks).

End of calib_mm
~~~~~~~~~~~~~~~

With the controller's two searches, done rises at 605 ns and the run ends at 705 ns. The rate-high trim is read two cycles after done and the rate-low trim two cycles after eq_rate falls (doc/design_notes.rst, Calibration). The paragraph below describes the single search of bb52cbc.

With the controller built for a settle count of 2, busy rises at 45 ns and done at 305 ns (13 cycles). We tried ending calib_mm 45 ns after done and reading the trimmed output two cycles after done (commit bb52cbc, nominal at 10 ps, 142 s). The trimmed offset then read 0.0348 mV against 0.0894 mV at 480 ns. A trace of the fine run shows why. The output follows the half step with a tail of about 40 ns, and is still 0.005 mV from its final value at 480 ns. The bench therefore still runs to 500 ns, and reads the trimmed output 175 ns after done, in place of at a fixed 480 ns. A run in which done never rises fails at the measurement of done, as before, and a done later than 325 ns now fails too, because the read falls past the end. Ending at 350 ns would save about 20 s a run at 100 ps (34 s against 54 s, nominal, the deck of bb52cbc at 100 ps run directly in ngspice), or 8 CPU-minutes in CI.

Start order
~~~~~~~~~~~

signoff's help gives no way to set the order in which runs start, and the order of the [[bench]] entries is not said to set it, so the entries are left as they were. whole now takes about 2.6 minutes a corner, and no longer sets the length of the run: the clean-clone CI run of 505e319 took 7 min 10 s on 8 cores.

CPU time of one CI run
~~~~~~~~~~~~~~~~~~~~~~

Each bench was run once at tt on the tree of feba588 with ``/usr/bin/time`` around ``signoff sim CONFIG BENCH --corner tt -j 1``, three such calls at a time on this 8-core machine, and the CPU time of one run is that call's user and system time over its runs. Runs per CI are corners times samples, with the reruns of the planted faults. Each call also holds signoff's own work, about 2 s, and the slow corners take longer than tt, so the sum is an estimate. The CI run's own total is given in the README.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs per CI
     - CPU time of one run at tt (s)
     - In all (CPU-min)
   * - calib_mm
     - 24 (4 x 6)
     - 172.0
     - 68.8
   * - whole
     - 4
     - 635.9
     - 42.4
   * - dac_coverage
     - 160 (4 x 40)
     - 10.6
     - 28.4
   * - comp_offset
     - 80 (4 x 20), and 4 nominal in blocks
     - 9.5 and 11.7
     - 13.4
   * - startup
     - 8 (4, and 4 in blocks)
     - 48.2
     - 6.4
   * - tia_ac
     - 13 (4, one crossing, 8 for two faults)
     - 23.0
     - 5.0
   * - sar_flow
     - 1
     - 228.0
     - 3.8
   * - model
     - 4
     - 41.7
     - 2.8
   * - sar_tb
     - 2 (1, 1 fault)
     - 60.7
     - 2.0
   * - dac_step
     - 4 in blocks
     - 22.2
     - 1.5
   * - supply_ripple
     - 4
     - 20.9
     - 1.4
   * - tia_noise
     - 4
     - 19.9
     - 1.3
   * - outbuf_ac
     - 4 in blocks
     - 12.5
     - 0.8
   * - bias_loop
     - 8 (4, and 4 in blocks)
     - 6.1
     - 0.8
   * - postamp_ac
     - 4 in blocks
     - 8.2
     - 0.5
   * - rgc_dc
     - 8 (4, 4 fault)
     - 3.7
     - 0.5
   * - core_ac
     - 4
     - 3.6
     - 0.2
   * - rgc_loop
     - 4
     - 2.5
     - 0.2
   * - Sum
     -
     -
     - 180.3 of 200

The checks of the configurations other than their benches (extraction, DRC, LVS, lock), ``make all`` and the script suites of ``make test`` are not in the sum. The paragraphs below give earlier runs, with the benches of their commits.

The CPU time of a run depends on what else the machine runs. The fine calib_mm run took 227 s nominal beside the whole run, and 157 s a sample two at a time. CI on a clean clone of 59b251f took about 330 CPU-minutes on a machine shared with other runs, where the same benches at the fine step add up to 125 CPU-minutes here (whole, calib_mm and comp_offset alone). A shared machine that doubles these times still stays inside the budget.

Before the change, the CI run of 43a64dd took 26 min 38 s on 8 cores, with the whole runs at 701 to 717 s and calib_mm at 205 to 271 s of wall time each.

The whole clean-clone CI run of 505e319 (``/usr/bin/time -v bash .ci/run``, with an empty HOME, alone on this 8-core machine) took 2,655 s of user time and 44 s of system time, 45.0 CPU-minutes in all, and 7 min 10 s of wall time. That is below the sum of the per-bench estimates above (50.6 CPU-minutes). On 2 cores it would take about half its CPU time in wall time, about 23 minutes, against the 120 allowed.

The clean-clone CI run of 0cb1b4e, the same circuits with a liveness check added to the supply-ripple bench, took 421 s of wall time and 2,644 s of CPU time (44.1 CPU-minutes) on the same 8-core machine, and gave the same value for every row.
