Design notes
============

Each entry is a design failure met while sizing a block, with its cause and fix. Figures come from the run named beside them.

Single-to-differential pair
---------------------------

- The s2d tail lost saturation at slow_cold with a 0.13 um pair. A 0.18 um pair has a lower threshold and lifted the tail node by about 35 mV. The tail still keeps only 69 mV at slow_hot and 79 mV at slow_cold (hand runs of benches/chain_ac.sp at those corners), because vrgc sits at 0.84 V. This is open.
- With light degeneration the chain fell to 1.0 to 1.07 GHz. Stronger degeneration, with its zero near 1.3 GHz, gave 1228 MHz with no peaking at tt (``signoff sim signoff/florga.toml chain_ac --corner tt``).
- The outbuf tail was starved at the slow corners at 3 mA, so the current was cut to 2.6 mA with a 113 ohm load.

- chain_ac stood the DAC in with two ideal 32 uA sources and gave 1228 MHz at tt. With caldac itself at mid code on the pair's outputs the same bench gives 962 MHz, and the pair's own pole falls to 1.36 GHz (``signoff sim signoff/florga.toml chain_ac --corner tt``). The DAC's steering drains load the pair's outputs. The bench now takes the real DAC, and the bandwidth row is judged on tia_ac, which carries every block.

Comparator
----------

- The offset sigma was 6.2 mV with a small latch pair, then 3.24 mV over 20 samples after the tail was weakened and the latch pair enlarged (``signoff sim signoff/florga.toml comp_offset --corner tt``, 20 mismatch samples). The latch pair still refers to the input at about 1:1. This is open, and the weak tail makes a 1 mV decision take about 6 ns.

- At slow_hot a 1 mV decision outlasted the window in 19 of 20 samples, and the trip search gave a spread of 28.4 mV (``bash .ci/run`` on a clean clone of b579f3c). The search reads the output at 8.5 ns and takes a decision that has not arrived as a low output, so a slow comparator biases the trip point instead of failing. This is open. The comparator must decide faster, and the bench must tell a missing decision from a low one.

Input stage
-----------

- The booster load keeps 63 mV of margin at tt against 100 mV (``signoff sim signoff/florga.toml rgc_dc --corner tt``), because the gate of M1 sits at 0.87 V. In CI it keeps -117 mV at slow_cold and -62 mV at slow_hot. A wider M1 lowered it by 60 mV but cut the stage bandwidth to 1.66 GHz. This is open.
- With current-source loads on both boosters the operating point was overdetermined, and MP1 turned off. A 20 kohm rppd from vdd to the MB2 drain now sets that node, and MB2's source is tied to the input node.

Transimpedance chain
--------------------

- With the comparator clock held high the bandwidth falls from 1005 to 928 MHz at tt and from 829 to 774 MHz at slow_cold, against 800 MHz (``signoff sim signoff/florga.toml tia_ac`` at each corner). The comparator's input pair conducts in evaluation and its gate capacitance loads the buffer directly. This is open. The plan puts a series rppd between the buffer and the comparator.
- A .nodeset on the latch nodes did not hold the clock-high operating point in a decided state, because ngspice drops it during gmin stepping, so the latch is balanced in that analysis. Its input pair conducts either way, which is what loads the buffer.
- The input noise is 26.8 pA/rtHz at tt against 20 (``signoff sim signoff/florga.toml tia_noise --corner tt``). Noise between MB1's gate and the input node reaches the input through the sink, and pbias carries the bias cell's noise into the band. This is open.

Calibration
-----------

- The first calib_mm and whole decks read their .meas results from the control section, where they do not exist yet, so every run failed (first run of ``bash .ci/run``). The busy and done times are now measured in the control section after the transient.
- Two of 24 mismatch samples leave more than 10 mV after calibration (11.3 mV at tt, sample 6, in ``bash .ci/run`` on a clean clone). The comparator offset of 3.24 mV sigma adds directly to the half-step residual, so the comparator must be fixed first.
