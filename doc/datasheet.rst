Florga datasheet
================

Florga is the optical receiver front end of a 1.25 Gb/s fibre-link transceiver on IHP SG13G2. It turns the current of a 0.25 pF photodiode into a differential voltage for a 200 fF load, with at least 66 dBohm of transimpedance across 800 MHz, from one supply of 1.14 to 1.26 V on sg13_lv devices over 0 to 85 C. A rate pin switches an equaliser for a 2.5 Gb/s mode. An offset calibration loop cancels the offset of the chain in both modes at start-up and on request. The trimmed offset holds at the temperature of the calibration. A code found at 85 C and kept at 0 C leaves more than the specification's 10 mV, so the host recalibrates with start, input dark, after a change of temperature.

The input stage is a regulated cascode with cascaded local feedback. A common-gate NMOS passes the photocurrent into its rppd load, a common-source booster drives its gate, and a second booster drives a small PMOS that returns current to the input node, so the input resistance falls below that of a plain regulated cascode. A resistor-loaded pair converts to differential against a reference taken from the input stage's output through an rppd and cap_cmim low-pass, whose capacitor returns to an RC copy of the supply ripple on that output. The pair's tail has its own bias diode at a low current density. An equaliser (eq), a source-degenerated pair whose degeneration is switched by rate, follows the pair. Two source-degenerated post-amplifiers and a resistor-loaded output buffer come after it. A 6-bit binary PMOS steering DAC injects at the pair's loads, a StrongARM comparator senses the output through a clock gate, and a successive-approximation controller in SystemVerilog searches one code for each rate once the low-pass has settled.

Block diagram
-------------

::

   iin ──┬──────────────┐
    PD   │  rgc         │ vrgc   ┌──────┐ s2dp/n ┌────┐ eqp/n ┌─────┐   ┌─────┐   ┌────────┐ outp/outn
   0.25p │  (CG and two ├───┬───►│ s2d  ├───────►│ eq ├──────►│ pa1 ├──►│ pa2 ├──►│ outbuf ├───┬──► 200 fF
   +150f │  boosters)   │   │    │ pair │◄─┐     └────┘       └─────┘   └─────┘   └────────┘   │
         └──────────────┘   └──► reflp ───┘ vref  ▲  ▲ rate                                    ▼
                                                  │  └────────── eq_rate ◄── cal_ctrl ◄── comp (cmpen gates its clock)
                                                  └── caldac (6 bits + half step) ◄── code[5:0]

Every block is an xschem schematic (cells/) and is drawn by its own Magic script (layout/). The input stage and the pair form the core (layout/core.tcl). spice/florga.spice holds the front end, spice/wiring.spice its wire loads between blocks, taken from the floorplan (layout/floorplan.tcl), and rtl/cal_ctrl.sv the controller.

Pins
----

The analog front end (subcircuit florga):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - in
     - input
     - photodiode current, into a low-impedance node near 0.3 V
   * - outp, outn
     - output
     - differential output, common mode near 1 V, for a 200 fF differential load
   * - ibias
     - input
     - bias current, 50 uA into the pin
   * - clkin
     - input
     - 50 MHz clock, buffered on chip by an sg13g2_buf_4
   * - clk
     - output
     - buffered clock, for the controller; it runs whatever cmpen is
   * - code5 to code0
     - input
     - DAC code from the controller, through sg13g2_buf_2 buffers
   * - half
     - input
     - half-step unit of the DAC, from the controller
   * - cmp
     - output
     - comparator decision, high when outp is above outn
   * - cmpen
     - input
     - enables the comparator's clock through an sg13g2_lgcp_1 clock gate, through an sg13g2_buf_2; low while data is received
   * - rate
     - input
     - high for 2.5 Gb/s, through an sg13g2_buf_2; sets the equaliser
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

The calibration controller (cal_ctrl), whose bench, reset test and flow are described in doc/calibration_controller.rst:

.. include:: calibration_controller.rst
   :start-after: .. ports-table-start
   :end-before: .. ports-table-end

Controller modes
----------------

.. include:: calibration_controller.rst
   :start-after: .. modes-table-start
   :end-before: .. modes-table-end

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.14 to 1.26 V, through 0.2 ohm in every bench
   * - Temperature
     - 0 to 85 C
   * - Devices
     - sg13_lv MOS, rppd resistors and cap_cmim capacitors of the PDK
   * - Photodiode
     - 0.25 pF, with 150 fF of pad and ESD
   * - Load
     - 200 fF differential
   * - Bias
     - 50 uA, from 1 Mohm and 0.5 pF
   * - Clock
     - 50 MHz, 50 ohm source with 100 ps edges
   * - Data
     - 1.25 Gb/s NRZ at rate low, 2.5 Gb/s NRZ with 80 ps edges at rate high, 20 uA peak to peak

The sign-off corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, wcs passives), slow_hot (ss, 1.14 V, 85 C, wcs passives) and fast_cold (ff, 1.26 V, 0 C, bcs passives). The crossings beyond them (fast devices at 1.14 V and 85 C, slow devices with bcs passives, fast devices with wcs passives) were run once outside CI and are recorded in doc/crossings.rst.

Results
-------

The tables below are written by ``make datasheet_tables`` (scripts/results_table.tcl) from the values of the sign-off run named in their first line, ``bash .ci/run`` on a clean clone of 1be6671. It ended SIGNOFF PASS for core and blocks, and SIGNOFF OPEN for florga, whose one missed row stands in signoff/pending. That run took 195.8 CPU-minutes and 99 min 0 s on 2 cores. The rows of the specification hold at rate low, and the rows named rate high are the project's own for the 2.5 Gb/s mode. A sampled row gives the worst of its samples at each corner, and "not held" marks a corner at which the row is not judged. The source column says what was simulated:

- extracted core: the input stage and the pair as extracted from layout/core.tcl by Magic (capacitance only), every other block as its schematic with estimated wire loads (the core's own table),
- every block extracted: every drawn block as extracted by Magic (capacitance only), with the floorplan's wire loads between blocks,
- extracted core, bias and reference, or another list: the blocks that the bench holds, extracted, and the rest as schematics,
- rgc schematic copy: a copy of the rgc schematic that breaks its loop, with the bias and reference extracted,
- Verilog-A model: the model fitted at that corner, compared with the transistor chain in the same run,
- RTL (Icarus) and routed controller: the controller's own bench and its OpenROAD flow.

.. include:: results_florga.rst

The drawn core is also signed off alone, loaded by the reference low-pass, the first post-amplifier and the DAC:

.. include:: results_core.rst

Each other drawn block is signed off alone in signoff/blocks.toml, nominal, driven and loaded by the drawn core and its neighbours:

.. include:: results_blocks.rst

Every row of the specification is met at every corner, with every block drawn and extracted. The input resistance and the model eyes are stretch rows. Each model eye counts the whole 10 mV of trimmed offset that the specification allows, at the polarity that closes it more. At rate high one row of the project's own is missed and stands in signoff/pending: the bandwidth, 1345 MHz at slow_hot against 1600 MHz (0.64 times 2.5 Gb/s). Near 1.6 GHz the chain falls about 13 dB an octave and a degenerated pair lifts at most 6 dB an octave, so eq's lift is held where the peaking row keeps its margin.

The 2.5 Gb/s model eye, a stretch row, is 65.8% at fast_cold against 70%. signoff/pending also holds the plan's budgets that no row holds, each missed after three recorded attempts (doc/design_notes.rst): the front end's area (53,351 against 45,000 um2), the redrawn core's bandwidth at the slow corners (886.5 and 909.6 MHz against 950 MHz, CI of 505e319), the wiring on the core's in, g1 and vrgc nets (47.0, 44.3 and 23.8 fF against 20 fF each), and the input pole pair (2.52 GHz with Q 0.59 at slow_hot against 3 GHz). The crossing of ss devices with bcs passives at 85 C is listed too, because no row can hold a corner's passives: it gives 67.4 dBohm at rate low and 64.9 dBohm at rate high against 66 (doc/crossings.rst). The bandwidth with every block extracted now meets the plan's 900 MHz at rate low, with 905.4 and 931.4 MHz at slow_cold and slow_hot.

2.5 Gb/s mode
-------------

The rate pin switches eq. At rate low eq gives about 0 dB at 100 MHz with a light lift near 1.6 GHz, which offsets its own output pole, so the chain keeps the figures of the 1.25 Gb/s front end. At rate high a second capacitor joins the degeneration and a parallel rppd leaves it, which gives about -3 dB at 100 MHz and a lift of 4 to 5.5 dB at 1.6 GHz. Both plates of that capacitor are pulled to vss at rate low. eq draws 0.73 to 0.83 mA.

The controller searches one DAC code with eq_rate low and one with eq_rate high after reset, in 28 cycles from busy to done, and stores both. After done the code and eq_rate follow the host's rate within one cycle, so a change of rate in operation, in the light, needs no search. A change of rate after a dark gap still needs the reference's preamble (four PRBS7 periods at 1.25 Gb/s in the whole-circuit bench), because the reference low-pass then sits at the level of a zero. The whole-circuit bench changes the rate in the light, after its 1.25 Gb/s burst, and receives one PRBS7 period and then 127 counted bits at 2.5 Gb/s.

The figures below come from the same CI run, every block extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Transimpedance at 100 MHz, rate low and high (dBohm)
     - 75.68, 72.86
     - 79.76, 76.98
     - 75.77, 73.20
     - 74.52, 71.65
   * - Bandwidth, rate low and high (MHz)
     - 984.6, 1473
     - 905.4, 1386
     - 931.4, 1345
     - 1048, 1566
   * - Peaking at rate high (dB)
     - 1.04
     - 1.21
     - 1.19
     - 0.73
   * - Input noise, rate low to 800 MHz and rate high to 1.6 GHz (pA/rtHz)
     - 12.22, 13.59
     - 10.86, 12.03
     - 12.51, 13.98
     - 12.48, 13.52
   * - Bit errors of 127 bits at 1.25 and 2.5 Gb/s
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Smallest margin at the bit centres, 1.25 and 2.5 Gb/s (mV)
     - 54.5, 40.6
     - 87.6, 63.7
     - 56.2, 40.6
     - 46.7, 35.1
   * - Model eye with 10 mV of offset, 1.25 and 2.5 Gb/s (%)
     - 75.0, 68.3
     - 82.4, 74.8
     - 76.4, 66.6
     - 71.1, 65.8

The rate-high transimpedance at the fast, hot, low-supply crossing is 66.60 dBohm against 66 (a row held at fast_cold's devices and passives at 1.14 V and 85 C). The untrimmed offset over the DAC's half range, over 40 mismatch samples a corner, stays inside plus and minus 0.61 at its mean plus and minus 3 sigma in both modes, so the range covers the mean plus 4 sigma of the untrimmed offset.

Supply rejection and sensitivity
--------------------------------

In the CI run of 1be6671, ripple on vdd reaches the differential output with at most -1.24 dB between 1 MHz and 2 GHz at rate low, at slow_cold near 815 MHz, and with -4.26, -4.27 and -3.44 dB at tt, slow_hot and fast_cold (supply_ripple, input dark, DAC at mid code). At rate high eq lifts the ripple as it lifts the signal, to -0.47 dB at slow_cold near 1.18 GHz, and -2.59, -3.92 and -1.91 dB at the other corners. The level shifter takes its current from ibias, and the reference low-pass returns its capacitor to an RC copy of the ripple on vrgc, whose last capacitor is sized for the ripple near 1.7 GHz that eq lifts (doc/design_notes.rst, Reference low-pass), so the pair sees little of either. The pair's tail keeps at least 110 mV of saturation margin, at slow_cold.

The sensitivity below is worked from the input noise rows of the CI run of 1be6671. The input current is taken as Gaussian over 800 MHz at 1.25 Gb/s and over 1.6 GHz at 2.5 Gb/s, and a bit error ratio of 1e-12 needs a peak-to-peak signal of 2Q times its rms value, with Q = 7.03. The optical modulation amplitude assumes 0.8 A/W. These figures leave out the offset and the intersymbol interference, which take part of the eye, and the noise of the decision circuit that follows the front end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input noise (pA/rtHz)
     - rms current (nA)
     - Peak to peak at 1e-12 (uA)
     - Modulation amplitude (dBm)
   * - tt, 1.25 Gb/s
     - 12.22
     - 346
     - 4.86
     - -22.2
   * - slow_cold, 1.25 Gb/s
     - 10.86
     - 307
     - 4.32
     - -22.7
   * - slow_hot, 1.25 Gb/s
     - 12.51
     - 354
     - 4.97
     - -22.1
   * - fast_cold, 1.25 Gb/s
     - 12.48
     - 353
     - 4.96
     - -22.1
   * - tt, 2.5 Gb/s
     - 13.59
     - 544
     - 7.64
     - -20.2
   * - slow_cold, 2.5 Gb/s
     - 12.03
     - 481
     - 6.77
     - -20.7
   * - slow_hot, 2.5 Gb/s
     - 13.98
     - 559
     - 7.86
     - -20.1
   * - fast_cold, 2.5 Gb/s
     - 13.52
     - 541
     - 7.60
     - -20.2

Area and power
--------------

The drawn core (input stage and pair) measures 10,937 um2, its bounding box in the same run, and is clean in the kit's DRC and matches its schematic in LVS. The controller, routed by the stock flow, holds 40 flip-flops among 281 cells (4,360 um2 of cells) in a design area of 4,930 um2 (the flow's own figures, doc/calibration_controller.rst). Every other block is drawn too, eq included, and the floorplan's box is 231.5 by 230.5 um (53,351 um2, ``make floorplan`` at 33521e5), against the plan's 45,000 um2. The blocks' own boxes add up to 49,213 um2, of which the DAC, drawn with one guard ring per device, takes 8,743 um2, the reference low-pass 13,419 um2 and eq 2,349 um2.

The mean supply power at tt is 8.26 mW, taken by the whole-circuit bench from done to the end of the run, which holds both data bursts (CI of 1be6671). About 2.6 mA of it is the output buffer, which drives the 200 fF load and the comparator, and about 0.8 mA is eq. The same bench gives 7.20, 7.33 and 9.33 mW at slow_cold, slow_hot and fast_cold, where the power row is not held. The comparator's clock stops while cmpen is low, so the comparator draws nothing while data is received.

Curves
------

Each plot is written by ``make plots`` from the sign-off run of 10cc000 (``bash .ci/run`` on a clean clone), with the generator named below it. The curves are those of rate low, the specification's mode.

.. figure:: transimpedance.png

   Differential transimpedance against frequency at the four corners at rate low, every block extracted, comparator clock stopped (scripts/plot_zt.tcl).

.. figure:: input_noise.png

   Input-referred noise current density from .noise at the four corners, with each corner's figure integrated to 800 MHz (scripts/plot_noise.tcl).

.. figure:: model_eye.png

   Eye of the Verilog-A model at tt, 127 bits of 1.25 Gb/s PRBS7 at 20 uA peak to peak, with 10 mV of output offset at the polarity that closes it more (scripts/plot_eye.tcl).

.. figure:: calibration_residual.png

   Untrimmed and trimmed output offset of each mismatch sample of calib_mm at the four corners, against the 10 mV limit (scripts/plot_calib.tcl).

.. figure:: core_layout.png

   The drawn core (layout/plot.py, ``make layout_png``).

.. figure:: floorplan.png

   The floorplan of the drawn blocks, eq beside the DAC under pa1's inputs (``make layout_png`` from layout/floorplan.tcl at 2769a12), 231.5 by 230.5 um.

What was not run
----------------

- Noise is an estimate from .noise with the comparator's clock stopped, as in operation. ngspice has no periodic noise or periodic steady-state analysis, and its devices are silent in transient, so the sampling noise of the clocked comparator and the noise in the whole-circuit transient are not simulated.
- The eye comes from the Verilog-A model, not from the transistors. The whole-circuit bench on transistors counts bit errors and margins of a 127-bit burst instead. The model's noise is a white input current, and its transient carries none, so the bathtub in doc/records.rst adds Gaussian noise by calculation.
- The model eye in CI takes the specification's whole 10 mV of trimmed offset, not an offset found by a search. doc/records.rst gives the record with the nominal chain's trimmed offset beside it.
- Mismatch rows used fixed seeds: 20 samples a corner for the comparator offset, 6 samples a corner for the trimmed offset and the DAC margin in both modes, and 40 samples a corner for the untrimmed offset over the DAC's half range in both modes, all at the four corners. Every other row is nominal.
- The wiring between blocks is not drawn. Its loads are estimated from the floorplan's lengths at 0.1 fF per micron, and the loads of the clock, the gated clock, rate and cmpen from the kit cells, which the floorplan does not place, are estimates.
- The booster-loop phase margin is measured on a copy of the rgc schematic, because the loop can't be broken inside the extracted core. The extracted core's stability is shown by its peaking.
- The controller's layout has no LVS, because the flow's LVS target fails as installed, and its DRC count leaves out the kit's global density rules, which bind the chip after fill. Its routed netlist is not simulated in any bench.
- The crossings beyond the four corners (doc/crossings.rst) and the long records (doc/records.rst) are run by make targets outside CI. The crossings were run again for eq alone (eq_ac and tia_ac at both rates); the other blocks' crossing benches and the long records give an earlier design's figures, and say so.
- The whole-circuit bench changes the rate once, in the light. A change of rate after a dark gap, a start during a burst and manual codes are covered by the controller's own bench only (doc/calibration_controller.rst).
- No locked row holds the drawn eq alone yet. It is checked in DRC and LVS in signoff/blocks.toml and simulated extracted in every front-end bench.
- No bench keeps a trim code across a change of temperature. The advice to recalibrate after one, in the first paragraph, comes from runs outside CI that no bench of the project repeats.
- Supply ripple is judged by an AC run with the input dark and the DAC at mid code. Its effect on the calibration search and on the comparator's decisions is not simulated.
