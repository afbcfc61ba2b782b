Design notes
============

Each entry is a design failure met while sizing a block, with its cause and fix. Figures come from the run named beside them.

Single-to-differential pair
---------------------------

- The s2d tail lost saturation at slow_cold with a 0.13 um pair. A 0.18 um pair has a lower threshold and lifted the tail node by about 35 mV. The tail still kept only 69 mV at slow_hot and 79 mV at slow_cold in the first cut (hand runs of benches/chain_ac.sp at those corners), because vrgc sat at 0.84 V.
- With the second input stage vrgc sits at 0.76 V at slow_cold, and the tail's Vds there is 0.199 V against a Vgs - Vth of 0.183 V, so it keeps 16 mV (an operating point of the schematic core at 43a64dd, read from the tail device). The rows hold there, since slow_cold has the highest gain, but the plan's 100 mV is missed. This is open, and listed in signoff/pending. Its tail current is set by nbias, so a wider tail alone would only raise the current.
- The tail now takes its own gate voltage (ntail) from a diode at its own density. A wider tail on nbias would only have raised the current at the bias diode's overdrive, and a lower-density nbias would have moved the bias cell and every other copy. nbias sets 25 uA in M4 (the bias diode's 2 um by 0.5 um finger), a 1:1 PMOS mirror (M5 and M6, 4 um by 0.5 um) feeds it into M7 (16 um by 1 um, four fingers), and the tail M3 is 30 times M7 (480 um by 1 um, 120 fingers). The margin is now 297, 129, 189 and 426 mV at tt, slow_cold, slow_hot and fast_cold, from 191, 16, 57 and 337 mV (``signoff sim signoff/florga.toml rgc_dc --corner tt,slow_cold,slow_hot,fast_cold --schematic`` at 3938d67).
- The row reads Vds - (Vgs - Vth) like the booster row, with the threshold from a copy of the tail at its own gate voltage, because the extracted core renames devices. The model's Vdsat keeps a floor of several kT/q in moderate inversion (0.116 V for 512 um by 0.5 um at 0 C), so no density reaches 100 mV against it at slow_cold. Against Vdsat the tail keeps 74 mV there, read from the schematic's device.
- The tail carries 816, 647, 720 and 949 uA at the four corners, against 769, 674, 721 and 827 uA before, because M7 sits nearer the tail's Vds than the bias diode did. The core draws 0.10 mA more at tt, and the mean power there is 7.10 mW on the schematic (``signoff sim signoff/florga.toml whole --corner tt --schematic`` at 3938d67). On the schematic the transimpedance moved by -0.19 to +0.68 dB and the bandwidth by 12 MHz or less (tia_ac at the four corners).
- The drawn core does not carry M3 to M7 yet, so these figures are on the schematic, and rgc_dc stops on the extracted core until the layout has them.
- With light degeneration the chain fell to 1.0 to 1.07 GHz. Stronger degeneration, with its zero near 1.3 GHz, gave 1228 MHz with no peaking at tt (``signoff sim signoff/florga.toml chain_ac --corner tt``).
- The outbuf tail was starved at the slow corners at 3 mA, so the current was cut to 2.6 mA with a 113 ohm load.

- chain_ac stood the DAC in with two ideal 32 uA sources and gave 1228 MHz at tt. With caldac itself at mid code on the pair's outputs the same bench gives 962 MHz, and the pair's own pole falls to 1.36 GHz (``signoff sim signoff/florga.toml chain_ac --corner tt``). The DAC's steering drains load the pair's outputs. The bench now takes the real DAC, and the bandwidth row is judged on tia_ac, which carries every block.

Comparator
----------

- The offset sigma was 6.2 mV with a small latch pair, then 3.24 mV over 20 samples after the tail was weakened and the latch pair enlarged (``signoff sim signoff/florga.toml comp_offset --corner tt``, 20 mismatch samples). The latch pair still referred to the input at about 1:1, and the weak tail made a 1 mV decision take about 6 ns. The second comparator below replaced it.

- At slow_hot a 1 mV decision outlasted the window in 19 of 20 samples, and the trip search gave a spread of 28.4 mV (``bash .ci/run`` on a clean clone of b579f3c). The search read the output at 8.5 ns and took a decision that had not arrived as a low output, so a slow comparator biased the trip point instead of failing. The bench now counts a trial only when both latch sides and both outputs sit at opposite rails, and the second comparator decides in time.

The second comparator was sized for about 1 mV of pair sigma behind 2 kohm of rppd per side. Its figures come from ``signoff sim signoff/florga.toml comp_offset --corner CORNER`` with 20 samples, and its latch gains from nominal runs in which one latch gate was moved by 10 mV.

- The first cut took about 6 ns to decide at 5 mV at tt once the bench read only decisions that were made. The 0.5 um tail and the 2 um latch were the cause, and the resize fixed it.
- A run without mismatch never decided on its first trial, which sat exactly at zero. The search range is now 64.1 mV wide and slightly asymmetric.
- The latch gain stayed at 1.2 to 1.9 at tt for every pair, latch and tail size tried. At a 1.0 V input common mode and 1.14 V the pair reaches triode before the PMOS latch turns on, and the NMOS latch, with a long-channel threshold of 0.15 to 0.2 V, turns on early. A strong tail kicked the gates down by 0.4 V, and a weak one left a slow phase in which the latch's own offset acted. 300 fF of cap_cmim on each pair drain keeps the pair integrating in saturation, which took the gain to 3.2 to 3.9.
- The series resistors cost gain, because the gate difference fell to about 0.55 of the input when the pair turned on, and the drain kick during regeneration reinforced the latch. 2 kohm in place of 4 kohm and cross-coupled caps of about 40 fF from each gate to the opposite drain took the referred gain to 4.4 to 5.9.
- A 1.2 um tail with 360 fF caps never decided at slow_hot, because p stays high and the NMOS latch barely turns on. The tail is 1.5 um with 300 fF caps. A 1 mV decision then takes 4.36 ns at slow_cold and 5.24 ns at slow_hot, inside the 8 ns read point.
- A first decision of -20 mV before each trial could set the SR latch the wrong way for a trip point below -4 mV. It is now -100 mV.
- The mean current is 72 to 82 uA, about 36 uA of it charging the 300 fF caps each cycle. Smaller caps would lower it but also the latch gain (3.6 with 250 fF), so they stay.

Input stage
-----------

- The booster load keeps 63 mV of margin at tt against 100 mV (``signoff sim signoff/florga.toml rgc_dc --corner tt``), because the gate of M1 sits at 0.87 V. In CI it kept -117 mV at slow_cold and -62 mV at slow_hot. A wider M1 lowered it by 60 mV but cut the stage bandwidth to 1.66 GHz. The second input stage below fixed it.
- With current-source loads on both boosters the operating point was overdetermined, and MP1 turned off. A 20 kohm rppd from vdd to the MB2 drain now sets that node, and MB2's source is tied to the input node.

The second input stage was sized against the noise and headroom budgets. Its figures below come from ``signoff sim signoff/florga.toml BENCH --corner CORNER`` at the corner named, on the netlists of commit 6948f24, before the core was drawn, so on the schematic.

- M1's length was taken from a sweep of threshold against length (ss, 0 C, source at 0.33 V, 345 uA). The threshold falls from 0.541 V at 0.13 um to 0.450 V at 0.25 um and 0.389 V at 0.5 um, but the width needed for a gate at 0.875 V grows faster beyond 0.25 um, so the gate area is least there (41 um by 0.25 um, 10.3 um2, against 16.9 um2 at 0.5 um). M1 stays at 0.25 um and was widened to 48 um for ML1's headroom.
- Once M1's gate fell, ML2 lost saturation (-143 mV at tt), because MB2 was still sized for M1's old current density and pushed gp to 1.08 V. MB2 went from 2 to 8 um.
- gp then moved from 0.63 V to 1.03 V over the corners, because it was set by the small difference between MB2's current and a pbias copy (ML2). ML2 was removed, and a shorter R2 (about 8.7 kohm) is now gp's only load.
- With RD near 1.15 kohm the bandwidth was 725 to 743 MHz at slow_hot. The vrgc pole and s2d, loaded by pa1's 40 um pair, were the cause, and lowering the post-amplifier loads alone did nothing because their poles were already at 4 to 7 GHz. RD of about 950 ohm, a 20 um post-amplifier pair and a 40 um degeneration cap with its zero near 0.7 GHz gave 1026 MHz at slow_hot (tia_ac, comparator clock high).
- The booster load kept only 34 to 60 mV at slow_cold in the early trials, with the input node at 0.37 V. A lower ML1 overdrive, wider MB1 and M1 took it to 107 mV, and a 0.28 V level shift (MLS widened to 4.5 um) to 144 mV. The same shift fixed the crossing of slow devices with bcs passives, which gave 93 mV before it.
- With both bias filters at 5 MHz the reference settled in 44.2 cycles at slow_hot, under 2% inside the 45-cycle budget. The pbias and ML1-bias filters moved to about 6.5 MHz, which gave 43.0 cycles at a cost of 0.2 pA/rtHz. The level-shift filter stays at 5 MHz.
- The input pole pair is 2.52 GHz with Q 0.56 at slow_hot (rgc_loop), short of the 3 GHz in the plan. MB1 and ML1 at 300 uA gave 2.63 GHz, a 40 um M1 gave 2.64 GHz but 96 mV of booster margin at slow_cold, and a 16 or 12 um MB1 gave 2.89 or 3.29 GHz with Q down to 0.43 or 0.35 and the stage's own bandwidth down from 2.06 to 1.88 or 1.75 GHz. Halving the photodiode capacitance in a trial gave 4.1 GHz, so the fixed 0.4 pF is the main limit. We kept the 2.52 GHz pair, because the bandwidth row holds with margin on the extracted core.

Input noise before and after, tia_noise (.noise from 1 MHz to 800 MHz, shares of the output noise power):

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - Input noise (pA/rtHz)
     - Largest shares
   * - First cut
     - tt
     - 26.8
     - MLS 20.0%, MB1 10.9%, bias M9 10.8%, ML1 9.8%, bias M8 7.8%, RLS 5.8%
   * - First cut
     - fast_cold
     - 29.2
     - MLS 22.0%, bias M9 11.2%, MB1 8.7%
   * - Second cut
     - tt
     - 12.4
     - RS 15.5%, RD 14.3%, MLS 10.0%, ML1 9.7%, MB1 6.9%, RPB 4.8%
   * - Second cut
     - fast_cold
     - 12.9
     - RS 14.5%, RD 13.7%, MLS 11.2%, ML1 8.6%, RPB 6.2%, MB1 5.8%

The bias cell's share fell from about 35% to 7 to 11%. The sink and RD now lead, as the budget expected once the booster-gate terms were filtered.

Supply rejection
----------------

Ripple on vdd reached the differential output along three paths:

- vrgc hangs from vdd through RD, while vref was vrgc low-passed to vss, so the pair amplified the difference above the low-pass corner.
- The level-shift current was a copy of pbias, which the replica loop sets to about 0.21 vdd across an rppd. Between the level-shift filter and the bias filters (about 2 to 6 MHz) it moved the input node, and the sink turned that into vrgc.
- Above about 500 MHz vrgc stops following vdd. Its supply response stays flat in magnitude up to about 0.7 GHz while its phase falls (50 degrees at 0.9 GHz at slow_cold), because the booster output g1 and the input node are coupled to vdd inside the input stage.

The level shifter now takes its current from the bias cell's own pshift output, not from pbias. M11 copies half of M0 with its gate on ibias, M13 cascodes it, and M12 is the diode that rgc's MLS mirrors. The cascode gate comes from a long diode (M15) fed by a copy of M12 (M14) and a small leak from pbias (M16) that starts the branch. pbias, the DAC and the replica loop are unchanged. The shift now follows the rppd corner, 0.26 V at slow_cold and 0.23 V at fast_cold against 0.26 V and 0.29 V before.

The reference capacitor C1 returns to a three-section RC ladder from vdd inside reflp (R2 to R4, C2 to C4), whose response follows the supply ripple on vrgc. reflp gained a vdd port. No device in rgc or s2d was changed. Above a few MHz vref follows the ladder's output through C1, so the ladder's impedance is in series with the pair's gate on vref, and the signal on the pair's tail reaches vref through that gate. The ladder therefore falls in impedance towards vref, and its last section is as low as the supply rejection allows. Its last pole includes the pair's gate. The values below are nominal.

.. list-table::
   :header-rows: 1

   * - Element
     - Drawn (um)
     - Value
   * - R2
     - 50 by 0.5
     - 4.0 ohm
   * - C2
     - 88.3 by 88.3
     - 11.7 pF
   * - R3
     - 13.5 by 1.27
     - 29.6 ohm
   * - C3
     - 25.7 by 25.7
     - 0.99 pF
   * - R4
     - 2 by 1.24
     - 195 ohm
   * - C4
     - 8.4 by 8.4
     - 0.107 pF
   * - C1
     - 46.3 by 46.3
     - 3.22 pF

The block's MIM comes to 10,670 um2, against 5,380 um2 for the first ladder.

The new level shifter and the first ladder (about 12, 95 and 520 ohm, matched to the first drawn core) gave the figures below, from ``signoff sim signoff/florga.toml BENCH --corner CORNER`` on the extracted core. Before is commit 7b11c48, after is commit d4026f2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
     - Limit
   * - Worst output per volt of vdd, 1 MHz to 2 GHz (dB)
     - tt
     - 14.91 at 91 MHz
     - -5.34 at 677 MHz
     - at most 0
   * - Same
     - slow_cold
     - 17.89 at 141 MHz
     - -0.47 at 726 MHz
     - at most 0
   * - Same
     - slow_hot
     - not run
     - -3.97 at 577 MHz
     - at most 0
   * - Same
     - fast_cold
     - not run
     - -7.18 at 1910 MHz
     - at most 0
   * - Output per volt at 1 MHz (dB)
     - slow_cold
     - 13.52
     - -23.47
     -
   * - Bandwidth (MHz)
     - slow_cold
     - 886.4
     - 819.4
     - at least 800
   * - Start-up to 0.25 mV (cycles)
     - slow_hot
     - 43.2
     - 45.8
     - at most 50
   * - Booster load margin (mV)
     - slow_cold
     - 143.7
     - 148.0
     - at least 100
   * - Input noise (pA/rtHz)
     - fast_cold
     - 12.58
     - 12.72
     - at most 20
   * - Transimpedance at 100 MHz (dBohm)
     - fast_cold
     - 71.95
     - 71.63
     - at least 66
   * - Bias replica-loop phase margin (deg)
     - fast_cold
     - 83.1
     - 82.5
     - at least 45

The before figures at slow_hot and fast_cold were not run at 7b11c48.

The trials in the first three points below were hand runs of supply_ripple and tia_ac at slow_cold on netlists edited under build/, on top of 7b11c48, and were not committed.

- A plain mirror of nbias for the level shifter changed little. Its output conductance at 0.5 V and the ripple on nbias (about 5% of vdd above 10 MHz, coupled from the tails' drains) still moved pshift by 6% of the ripple. Moving the gate to ibias and adding the cascode fixed most of it. A cascode gate fed from pbias then moved by 0.2 V per volt of vdd, so the gate is fed from M12's own copy, and M16 only starts it.
- A return to a copy of RD with a capacitor (one pole) cannot follow vrgc, whose response lags without losing magnitude. The best single pole left +4.7 dB at slow_cold near 1.2 GHz (a fit to the simulated responses). Two poles left about +2.4 dB in simulation, three poles about -1 dB.
- The first three-pole ladder (about 17 and 135 ohm, 3 pF and 0.43 pF, then 740 ohm into the pair's gate) gave -1.6 dB at slow_cold but cut the bandwidth there to 795 MHz. The pair's gate capacitance couples the signal on its tail into vref, and 740 ohm no longer held vref still. Each 100 ohm in series with the reference capacitor costs about 9 MHz. The ladder was scaled to 0.7 of its impedance (last resistor about 520 ohm), which gives 819 MHz and -0.61 dB at 58fee16.
- With a 0.5 uA leak in M16 (58fee16) start-up took 46.9 cycles at slow_hot, because the self-biased cascode branch settled slowly. A 1 uA leak (d4026f2) gives 45.8 cycles, at a cost of 0.14 dB of rejection at slow_cold.

The first ladder was matched to the first drawn core. The compact core, the rebuilt tail and the higher post-amplifier gain moved vrgc's supply response, and at aca788d the same ladder left +9.98 dB at slow_cold, while its 520 ohm last section cost 59 MHz at slow_cold (845.7 MHz against 905.0 MHz with C1 returned to vss). We tuned the ladder again at a lower impedance. Figures from ``signoff sim signoff/florga.toml BENCH --corner CORNER`` on the extracted core, before at aca788d and after at b92d330.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
     - Limit
   * - Worst output per volt of vdd, 1 MHz to 2 GHz (dB)
     - tt
     - 6.35 at 796 MHz
     - -1.95 at 1867 MHz
     - at most 0
   * - Same
     - slow_cold
     - 9.98 at 743 MHz
     - -0.47 at 778 MHz
     - at most 0
   * - Same
     - slow_hot
     - 6.63 at 709 MHz
     - -2.87 at 647 MHz
     - at most 0
   * - Same
     - fast_cold
     - 4.81 at 873 MHz
     - -0.53 at 2000 MHz
     - at most 0
   * - Bandwidth (MHz)
     - slow_cold
     - 845.7
     - 882.7
     - at least 800
   * - Bandwidth at 85 C (MHz)
     - slow_cold
     - 871.0
     - 906.1
     -
   * - Peaking (dB)
     - slow_cold
     - 0.09
     - 0.14
     - at most 1.5
   * - Start-up to 0.25 mV (cycles)
     - slow_hot
     - 45.88
     - 45.54
     - at most 50
   * - Input noise (pA/rtHz)
     - fast_cold
     - 12.36
     - 12.03
     - at most 20
   * - Transimpedance at 100 MHz (dBohm)
     - fast_cold
     - 76.22
     - 76.38
     - at least 66
   * - Peaking (dB)
     - fast_cold
     - 0.04
     - 0.03
     - at most 1.5

The ladder costs 22 MHz at slow_cold against C1 returned to vss, down from 59 MHz. The lower impedance on vref also takes 0.3 pA/rtHz off the input noise. At b92d330 the model's bandwidth error stays at 0.77% or less and its eye with 10 mV at 75.1% or more at the four corners (``signoff sim signoff/florga.toml model --corner CORNER``), and core_ac gives 0.023 dB of peaking at slow_cold (``signoff sim signoff/core.toml core_ac --corner slow_cold``).

The trials below were hand runs of the supply_ripple and tia_ac decks as signoff wrote them at aca788d, with the reflp subcircuit replaced in copies under build/. With the final ladder these runs give the bench's figures at b92d330 to the last digit.

- The first ladder scaled to half its impedance (about 6, 48 and 258 ohm) gave +8.43 dB at slow_cold and 875.0 MHz. Its poles no longer fit the new vrgc, so the ladder was fitted again.
- For the fit, vref was driven by an ideal source in the hand-run decks, one run with the ripple and one with the source, so the output and vref's current are linear in vref at each corner. Any passive network on vref then gives the output per volt of vdd and the bandwidth in a few milliseconds, with the kit's rppd and cap_cmim values at each corner. These figures fall within 0.15 dB and 0.2 MHz of the hand runs, and the fitted ladders were checked in the decks.
- The last resistor sets most of the cost. With R4 at 100, 140 and 180 ohm and the other elements fitted, the worst corner gave -0.04, -0.19 and -0.35 dB (slow_cold), and the bandwidth 891.0, 887.3 and 880.6 MHz. We took the fit at 195 ohm, which gives about 0.5 dB of margin at 882.7 MHz.
- No three-section ladder reaches much below -0.7 dB at both slow_cold and fast_cold, and that fit costs about 35 MHz. Slow_cold alone stops near -1 dB. vref would have to keep its magnitude within 0.5 dB of vdd up to 1 GHz while its phase falls by 45 degrees, and real RC poles lose more magnitude for that phase. The two corners also pull apart, because the ladder's RC product moves by about 50% between them and vrgc's delay by about 30%. A fourth section gained about 0.1 dB in the fit at the same bandwidth. A capacitor from vdd to the ladder's output, a resistor in series with C3, a high-pass T beside the ladder and a capacitor from vref to vss gave no better fit.
- R2 is the shortest rppd (0.5 um) at a 50 um width. A lower R2 (3.5 ohm on a wider resistor) gained under 1 MHz in the fit for another 1,000 um2 of MIM.

Core layout
-----------

The first drawing of the core put its devices in two rows joined by long Metal3 tracks, with the cap_cmim blocks at the far ends. Its extracted netlist carried 60.0 fF of wiring on in, 77.0 fF on g1, 59.6 fF on gb1, 58.7 fF on the s2d tail and 36.9 fF on vrgc, against schematic estimates of 10, 5, none, 5 and 10 fF, and the bandwidth at slow_cold fell from 1062 MHz on the schematic to 886 MHz. The box was 24,488 um2 (``make wiring`` and tia_ac at 59b251f).

The redrawn core has three rows and two channels. The pair, its loads and its tail are in the lower row. The input stage stands in the middle row in the order of the signal, with RD and M1 over the pair. The booster pair and the bias filters are in the upper row. The three level-shift caps stand in one column over the sink and the level shifter, clear of every g1 wire, and the two bias caps in a column beside them. The script refuses to write a layout in which two Metal4 verticals of different nets come closer than 0.85 um, or in which g1 runs beneath a level-shift cap.

The wiring below is the sum of every extracted capacitor on the net (``make wiring``, scripts/net_wiring.tcl), and the bandwidth comes from ``signoff sim signoff/florga.toml tia_ac --corner slow_cold`` (its second figure is the same corner at 85 C, which is slow_hot).

.. list-table::
   :header-rows: 1

   * - Layout
     - in (fF)
     - g1 (fF)
     - vrgc (fF)
     - Box (um2)
     - Bandwidth at slow_cold (MHz)
   * - Two rows (59b251f)
     - 60.0
     - 77.0
     - 36.9
     - 24,488
     - 886.4
   * - Three rows, first working copy (not committed)
     - 52.6
     - 62.2
     - 32.5
     - 11,258
     - 925.8 and 943.5
   * - Via1 only at each stripe's bar end (not committed)
     - 47.3
     - 46.4
     - 27.5
     - 11,258
     -
   * - Pair at 4 um fingers, tracks beside outp, outn and vrgc spaced (322c8b6)
     - 46.5
     - 46.2
     - 22.8
     - 11,786
     - 956.9 and 972.0
   * - Filter resistors laid across, fewer stripes on vrgc and g1 (7ddc219)
     - 47.0
     - 44.3
     - 22.8
     - 10,240
     - 959.7 and 976.4
   * - New tail and its bias drawn (9e7262a)
     - 47.0
     - 44.3
     - 24.0
     - 10,937
     - 905.0 and 923.7
   * - Pair drains taken from the middle stripe (44d134c)
     - 47.0
     - 44.3
     - 23.8
     - 10,937
     - 849.9 and 874.9
   * - Same layout, supply replica tuned again at a lower impedance (590d0f4)
     - 47.0
     - 44.3
     - 23.8
     - 10,937
     - 886.5 and 909.6

The bandwidth column moves with the chain as well as with the layout. The 9e7262a row has the post-amplifiers' higher gain for the model eye and the new tail (on the schematic they take the bandwidth from 1062 to 988 MHz), and the 44d134c row has the supply replica in reflp as well.

- The in, g1 and vrgc nets miss the plan's 20 fF after the three attempts above, and most of what is left belongs to the devices and caps themselves. Extracted alone with its pickups, ML1 carries 12.3 fF between drain and source stripes, MB1 5.8 fF, and M1 5.6 fF between vrgc and in and 5.3 fF from its gate strap to the ring (Magic, capacitance only, one device to a cell, in trial cells drawn with the procedures of layout/core.tcl at 7ddc219 and not committed). The three level-shift caps put 8.6 fF from their top plates (in) to the substrate and 9.1 fF from top to bottom plate outside the MIM. So g1 keeps at least 38 fF and in at least 24 fF in the devices, and vrgc about 14 fF.
- Via1 over the whole stripe put drain and source Metal2 side by side over the fingers, which gave ML1 22 fF between drain and source. Via1 now covers only the quarter of each stripe nearest its bar.
- A sweep of added capacitance on the schematic core at slow_cold ranked the nets (hand runs of ``signoff sim signoff/florga.toml tia_ac --corner slow_cold --schematic`` at 59b251f, with capacitors added to build/netlist/core.spice): 20 fF on vrgc cost 72 MHz, 20 fF on each pair output 41 MHz, 40 fF on g1 9 MHz, while 40 fF on in or gb1 gave 16 MHz more and 40 fF on the tail nothing. vrgc and the pair outputs were worked hardest for that reason.
- The drain pickups of the pair's units sat next to their gate straps, and the coupling from outn to vrgc (2.1 fF) is multiplied by the pair's gain. Taking each drain from the middle stripe cut it to 1.7 fF and gave 4 MHz.
- The bandwidth misses the plan's 950 MHz at slow_cold and slow_hot. The compact core alone gave 959.7 MHz at slow_cold on the chain of the time (7ddc219), and the three changes that followed, each held by a row, took it back: the post-amplifiers' gain for the model eye, the tail's own bias, and the supply replica behind vref. A 56 um degeneration capacitor in the post-amplifiers, with its zero near 0.35 GHz, then gave 901.7 and 922.0 MHz, but left only 0.05 dB of supply rejection at slow_cold, because its lift also raises the ripple near 770 MHz (38c61e3). 51 um gave 897.1 MHz with 0.22 dB (a hand run on top of 8aab066). Both were reverted to keep the supply row's margin, and the bandwidth stays at 886.5 MHz, listed in signoff/pending.
- The pair's tail went to 240 um by 0.5 um at the same density as the 480 um by 1 um tail that first fixed its margin, so it fits the core with a quarter of the gate area. Its margin is 132 mV at slow_cold against 129 mV (``signoff sim signoff/florga.toml rgc_dc --corner slow_cold --schematic`` on the schematics of 9e7262a and de2e1eb).

Leaf layouts
------------

Every leaf is drawn by its own script in layout/, with the procedures of layout/draw.tcl, and is simulated as its extracted netlist in both configurations. The figures below come from ``signoff sim signoff/florga.toml BENCH --corner CORNER`` or ``signoff sim signoff/blocks.toml BENCH --corner CORNER`` on the commit named, and the wiring from ``signoff extract`` and scripts/net_wiring.tcl.

Post-amplifier
~~~~~~~~~~~~~~

- The first drawing (c77f313) put the 47 um degeneration cap over the whole block, loads and output channel included. outp and outn carried 11.8 and 13.7 fF, sp and sn 41 and 88 fF, and the post-amplifier's own bandwidth fell from 9.1 to 5.5 GHz at slow_cold (postamp_ac, schematic against extracted). The front end fell from 886.5 to 849.3 MHz at slow_cold with this block extracted beside the core. Removing groups of extracted capacitors from a copy of the tia_ac deck showed that the coupling of sp and sn to the inputs and outputs cost 19 MHz, and the inputs' and outputs' wiring to ground the rest.
- The cap is now three MIMs in an L over the tails and the source tracks, clear of the inputs, outputs and loads (39cd09e). The outputs carry 8.7 and 9.9 fF, the block's bandwidth is 5.9 GHz and the front end gains 10.5 MHz (859.8 MHz). The box grew from 2,783 to 3,923 um2.
- Magic's cap_cmim PCell stops at 30 um a side unless it is given wmax and lmax, and at 75 um with them, so a long strip came out short (LVS found 1,985 of 2,209 um2). The cap is split, and draw.tcl has cmim_large. The gaps between the MIM top plates broke the TopMetal1 spacing and are filled with TopMetal1.
- The planted fault that leaves out the degeneration cap edited only the schematic. Once the front end simulated the extracted post-amplifier, the bandwidth row no longer saw it (CI of 874cd82). The patch now leaves the three MIMs and their straps out of layout/postamp.tcl too. The faulty block still passes DRC and LVS, at 1,950 um2, and tia_ac gives 588.9 MHz at slow_cold against 800 (a hand run on a clone of 5a14215 with the patch applied and ``make all``).
- With every drawn block extracted the bandwidth came to 802.8 MHz at slow_cold (5682926). The post-amplifier loads went from 4.0 to 3.6 um (92fea28), which gives 835.8 against 802.8 MHz before the buffer's redraw and costs 1.5 dB of transimpedance (74.8 dBohm at fast_cold, 70.2 dBohm at the fast, hot, low-supply crossing). A shorter buffer load gained less for its gain (2.8 um, 813.8 MHz for 0.5 dB). The model eye with 10 mV then reads 71.96% at fast_cold, against 70%.

Output buffer
~~~~~~~~~~~~~

- A first drawing with 8 um fingers (3612ba4) changed the schematic too, and on the schematic alone took the front end from 81.09 to 83.0 dBohm and from 886.5 to 860 MHz at slow_cold, because the tail's 8 um fingers copied nbias differently from the 2 um reference devices. It was taken out (32b9e72).
- With the schematic's 2 um fingers (c9aad21) the pair is 66 um long, and its inputs carried 23.9 and 22.0 fF, its outputs 27.4 and 28.7 fF and its tail 100.6 fF. The front end fell from 859.8 to 808.8 MHz at slow_cold.
- The pair now has 4 um fingers (8bd0359), which on the schematics moves the front end only from 997.6 to 994.1 MHz at slow_cold (``--schematic``). The tail keeps its 2 um fingers. Half contact coverage over the pair's fingers and a ring contacted on one side cut the drain capacitance further. The inputs carry 10.1 and 8.3 fF, the outputs 16.8 and 17.4 fF and the tail 73.0 fF, the box is 1,957 um2, and the front end gains 20.2 MHz (822.98 MHz with the loads of 4.0 um). In a copy of the tia_ac deck each fF from an input to the other output cost 1.8 MHz, from inp to inn 2.1 MHz, from an input to ground 0.53 MHz and on an output 0.09 MHz, while the tail cost nothing measurable.

Reference low-pass
~~~~~~~~~~~~~~~~~~

- C2 (88.3 um square) is larger than the kit's largest MIM (5,625 um2), so it is drawn as two 75 by 51.98 um caps, and C1 as 32 by 66.99 um at the area of its 46.3 um square.
- Drawn, the ladder no longer matched vrgc: supply_rejection gave +2.69 dB at slow_cold against -0.40 dB (1f9fac4 with the drawn reference, run sr_sc0). C1's bottom plate, on the replica node, adds about 29 fF there (23.6 fF to the substrate and 5.2 fF to vss) against about 106 fF of C4. A sweep of C4 at slow_cold gave +1.21, +0.08, -0.77, -0.40 and +0.03 dB at 7.6, 7.0, 6.4, 6.0 and 5.6 um. At 6.4 um (dafa59b) the row gives -0.77, -0.82, -1.96 and -3.38 dB at slow_cold, fast_cold, tt and slow_hot.
- The input was first taken to a channel track 73 um inside the block. The resistor now lies at the block's right edge with the input labelled on its head (8766990), where vrgc of the core arrives, and in carries 1.5 fF.
- With eq in the chain the worst ripple moved from near 770 MHz to 1.6 to 2 GHz, and at rate high, where eq lifts it as it lifts the signal, supply_rejection_2g5 gave +0.93 dB at slow_cold against 0 dB (CI of feba588). A larger C4 lets vref follow vrgc better there. Each trial below changed C4 in the schematic and the layout of a copy of 185e994 and ran ``signoff sim signoff/florga.toml supply_ripple`` at each corner and tia_ac at slow_cold. C4 of 7.6 um is kept: both rates then keep at least 0.47 dB at every corner, and the bandwidth moves by less than 1 MHz.

.. list-table::
   :header-rows: 1

   * - C4 (um)
     - slow_cold, rate low and high (dB)
     - fast_cold (dB)
     - tt (dB)
     - slow_hot (dB)
     - Bandwidth at slow_cold, rate low and high (MHz)
   * - 6.4 (CI of feba588)
     - -0.79, +0.93
     - -2.00, -0.46
     - -2.54, -0.90
     - -3.81, -2.19
     - 906.0, 1386
   * - 5.6
     - +0.21, +1.93
     - -1.22, +0.30
     - -1.63, +0.01
     - not run
     - 906.4, 1386.2
   * - 7.2
     - -1.83, -0.18
     - -2.91, -1.38
     - -3.64, -1.97
     - -4.93, -3.32
     - 905.6, 1385.7
   * - 7.6
     - -1.24, -0.47
     - -3.44, -1.91
     - -4.26, -2.59
     - -4.27, -3.92
     - 905.4, 1385.7
   * - 8.0
     - -0.42, +0.08
     - -4.02, -2.49
     - -4.79, -3.25
     - -3.55, -3.56
     - 905.2, 1385.6

Bias cell
~~~~~~~~~

- Pickups of neighbouring devices clashed at 2.5 um spacing, because the PCell's box starts 0.46 um left of the placement point. 3.0 um, as in the core, clears them.
- A 0.8 um vss track at 0.9 um pitch left 0.20 um to the next track's via pad (Metal3 spacing). The track is 0.6 um wide.
- bias_loop broke the loop in a copy of the schematic, so it could not hold the drawn cell. It is now a command bench (benches/bias_loop.tcl) that breaks whatever bias netlist signoff supplies at the gate of the one NMOS with its gate on otao and its drain on pbias, and fails if there is not exactly one. On the same schematic it gives 86.09 deg at slow_hot, as the old deck did, and 83.5 deg on the drawn cell.

Comparator
~~~~~~~~~~

- The input resistors first sat under the pair's source bar, which tied gatep to the tail, and LVS refused it. The resistor row moved 0.8 um down.
- A moved pickup left its old Metal3 and Metal4 stack behind, touching other nets. Erasing a via in Magic also removes the metal below it, which cut the bar under the pickup. The script erases the old stack and paints the bar again.
- Gate pickups inside a guard ring landed on the ring's Metal1 and tied a pair gate to vss. The two pair rows now sit 0.45 um either side of the axis, which keeps the quad common-centroid and separates the gate columns.
- Every one-finger device of 0.13 um gets a bottom gate contact whose Metal1 is under the minimum area (M1.d, 20 errors). A small Metal1 patch fixes it (widen_gate_contact in layout/draw.tcl). Below 0.5 um width the same PCell also fails M1.b, so M12 and M14 went from 0.3 to 0.5 um.
- C7 and C8 have their top plates on q and p, so that one TopMetal1 strap joins each to C5 or C6, and their bottom plates' substrate capacitance stays off p and q.
- The box is 1,584 um2. p and q carry 29.2 and 29.3 fF and x and y 23.1 and 24.8 fF, device and plate parasitics included. comp_offset without mismatch gives -0.341 mV at tt and slow_cold (``signoff sim signoff/blocks.toml comp_offset`` on f7c0f2c).
- With the drawn comparator in the front end, 3 of 80 mismatch runs gave no decision at slow_hot, each at one of the search's last trials (CI of 874cd82). The losing side of the latch still sat at 0.17 to 0.24 V when the bench read it 8 ns after the edge, against 0.23 V for a low, because the 1.5 um tail drains p, q and their 300 fF caps slowly once the latch has decided, and a 1 mV decision took 5.75 to 5.98 ns. The tail is now 2 um. Over 20 samples at slow_hot every run decides, the low side reads at most 0.078 V, a 1 mV decision takes 4.77 to 4.93 ns, the offset sigma is 0.752 mV and the mean current 80.1 to 80.8 uA (``signoff sim signoff/florga.toml comp_offset --corner slow_hot --samples 20``, drawn comparator, on 5a14215). The wider tail lowers the pair's integration time and so its gain before the latch; the sigma was 0.633 mV over the 17 runs that decided before.

Calibration DAC
~~~~~~~~~~~~~~~

- The unit sources stand in two rows of 2 um by 1 um fingers, the upper row the lower one turned about the array's centre, so that the halves of every bit and of the pref diode are common-centroid. Shorted dummies close both rows, and a dummy row runs below and above. pref runs in the middle channel with the drains.
- Each device keeps its own guard ring, which with the channels for 20 code, output and bias nets makes the block 115.6 by 96.1 um (11,110 um2). A unit array of shared rings, about 34 by 19 um, was measured in trial cells and not drawn.
- With the drawn DAC extracted the front end gave 754.3 MHz at slow_cold against 859.1 MHz with the DAC's schematic (tia_ac, hand runs on c685b5f with and without its cell entry). Its outputs carry 13.6 and 12.9 fF, less than the schematic's 20 fF, and LVS matches, so the cause is elsewhere. The sb nodes carry 26 to 40 fF each and couple 8 to 10 fF to their neighbours.
- The cause is the steering switches. Their gates swing to 0 V, so they sit in triode with 2 to 30 mV across them (0.873 V at the pair's outputs and 0.875 to 0.904 V on the sb nodes at slow_cold), and every sb node's capacitance loads an output through a few hundred ohms. In a copy of the tia_ac deck (hand run on 5a14215 with the DAC's cell entry, slow_cold, 751.5 MHz) removing all of the DAC's extracted capacitors gave 893.4 MHz, those of the sb nodes alone 876.9 MHz, and those of the outputs 771.5 MHz. A cascode switch would isolate the sb nodes, but the unit sources keep only about 0.25 V, which leaves no room for one.
- Each sb node ran in two long tracks, one under the array and one under the steering row, joined by a bridge at the block's right end. Each bit's bridge is now a Metal5 vertical at its own switch pair, over the upper rows, and the steering pairs stand in the order of their bits' drains in the array. The sb nodes fell from 221 to 104 fF in all, and tia_ac rose to 795.4 MHz. Tracks at 2 um pitch in place of 1.3 um gave 109 fF, since the bridges grew longer, and were not kept.
- The switches are now as small as a drop of about 60 mV allows: 0.5 by 0.5 um for bits 0 and 1 and the half-step unit (about 20 kohm), 0.5 by 0.25 um for bit 2, 0.5 by 0.13 um for bit 3, 1 um for bit 4 and 2 um for bit 5. The low bits' sb nodes then leave the outputs above a few hundred MHz, and the smaller switches carry less junction. The largest drop is 58 mV at slow_cold, and the sb nodes sit at most at 0.931 V, which leaves the unit sources 0.21 V. In the same deck the sizes gave 830.7 MHz, and with the redrawn steering row extracted 835.2 MHz. The sb nodes carry 97.4 fF and the outputs 11.3 and 10.9 fF, and the box is 108.6 by 96.1 um (10,438 um2).
- The front end's configuration now simulates the drawn DAC. With the floorplan's loads of this layout tia_ac gives 834.5 MHz at slow_cold (``signoff sim signoff/florga.toml tia_ac --corner slow_cold`` on bb6f4fd).
- dac_step now reads the front end's output through pa1, pa2, the buffer and the comparator, and prints max_step_mv (3.93 mV at tt and 4.67 mV at slow_cold on the DAC's schematic, 2a4d989).
- The half range covered too little of the untrimmed offset. Over 40 mismatch samples of the operating-point bench now called dac_coverage at slow_cold the untrimmed offset had a sigma of 32.5 mV against a half range of 106 to 138 mV, so the ratio of the two had a sigma of 0.279 and reached -0.77 (``signoff sim signoff/florga.toml offset_range --corner slow_cold --samples 40`` on the DAC of 417a4ea). The local reference copy M0 went from 1.28 to 2.56 um, which raises the unit to about 1.8 uA. At slow_cold the step at the pair's outputs rose from 1.07 to 1.90 mV a code, the steps of codes 0 to 32 and 32 to 63 agree within 0.5%, and the sb nodes reach at most 1.004 V (hand deck at slow_cold with the DAC's schematic, ``--schematic``). 3.2 um left 1% of compression at the top codes and was not kept. The ratio's sigma fell to 0.173, at most 0.49 in size (the same bench at 37a3694). With the drawn DAC extracted in the front end and every code high, the switches drop 30.9, 58.9, 67.7, 83.6, 84.7 and 85.8 mV for bits 0 to 5 at slow_cold (32.3 to 71.6 mV at fast_cold), and the sb nodes reach at most 1.003 V, which leaves the unit sources 0.137 V (a hand deck through ``signoff sim signoff/florga.toml`` at 6fde08a, not committed). The DAC draws 127 uA, and the layout changed in M0 alone (DRC and LVS clean, ``signoff run signoff/blocks.toml --only drc,lvs`` at 37a3694).
- dac_step steps all 128 code states through one DC sweep in place of a 2.56 us transient, each point starting from the last. At slow_cold the largest step was 7.2323 against 7.2319 mV and the mean step 1.8860 against 1.8849 mV, for 30 s of CPU time against 412 s (``signoff sim signoff/blocks.toml dac_step --corner slow_cold`` on the decks of 18520d7 and 37a3694). The transient read each code 2 ns before the next edge, where the output still moved, so its half-step spread of 0.41 LSB falls to 0.03 LSB in the sweep.

Equaliser
~~~~~~~~~

layout/eq.tcl draws eq in rows from the bottom: the split tails as ABBA units of 8 and 9 fingers, a switch row, the channel with the source tracks, the pair as ABBA units with a shorted dummy at each end, and the output channel. The switch row holds M5 and M6 at its ends and the degeneration rppd across in two columns, R3 over R5 on the sp side and R4 over R6 on the sn side, with M7 between them on the centre line. The local inverter first stood at the right end of the row and now stands above the channel's right end. C2 stands over the tails and C1 over the switch row, both on the centre line and clear of the inputs. The loads are four segments across beside the pair, ABBA from the bottom. The tails' drains rise past the switch row to the source tracks, and the switch gates take the lowest tracks of the channel, so that none of their verticals runs beside the pair's sources. The box was 55.8 by 41.6 um (2,324 um2), and is 56.4 by 41.6 um (2,349 um2) since the plate pull-downs below.

- The first drawing (eb74915) is clean in the kit's DRC and matches its schematic in LVS, with 17 devices and 8 ports (``signoff run signoff/blocks.toml --only drc,lvs`` on 33521e5). Its inputs carry 8.8 and 7.3 fF, its outputs 9.8 and 10.1 fF, and sp and sn 30.7 and 33.5 fF, against 9.1, 7.3, 8.7, 9.9, 53.8 and 78.2 fF on the post-amplifier (``signoff extract signoff/blocks.toml eq postamp`` and scripts/net_wiring.tcl on 33521e5).
- Most of the source nodes' capacitance lies inside the tails and the switches, not in the tracks. A 9-finger tail unit alone puts 3.4 fF between its drain and its source, gate and body (Magic, capacitance only, in a trial cell drawn with the procedures of layout/draw.tcl and not committed).
- With eq extracted and the floorplan's loads, the front end gives the figures below (``signoff sim signoff/florga.toml tia_ac --corner CORNER`` on 33521e5, the crossing being the at point that tia_ac runs at fast_cold). The same commands at ebb5653, with eq's schematic, give again the figures of the Equaliser section below. At rate low the bandwidth falls by 1.5 to 2.8 MHz. At rate high it falls by 1.2 and 2.1 MHz at slow_cold and slow_hot and rises at the other corners, and the crossing keeps 66.61 dBohm against 66.64.

.. list-table::
   :header-rows: 1

   * - Figure, eq drawn
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Crossing
   * - Transimpedance at 100 MHz, rate low (dBohm)
     - 75.68
     - 79.76
     - 75.77
     - 74.52
     - 69.26
   * - Same, rate high (dBohm)
     - 72.87
     - 76.99
     - 73.21
     - 71.66
     - 66.61
   * - Bandwidth, rate low (MHz)
     - 985.1
     - 905.9
     - 931.9
     - 1049.0
     - 1055.6
   * - Same, rate high (MHz)
     - 1496.3
     - 1408.2
     - 1363.3
     - 1594.9
     - 1497.5
   * - Peaking, rate low (dB)
     - 0.02
     - 0.07
     - 0.06
     - 0.00
     - 0.00
   * - Same, rate high (dB)
     - 1.23
     - 1.41
     - 1.38
     - 0.90
     - 0.92

- Removing groups of eq's extracted capacitors from copies of the tia_ac deck at slow_cold shows two effects that nearly cancel (hand runs of the deck that signoff wrote at 33521e5). Without the inputs' capacitors the bandwidth at rate low is 919.4 MHz and without the outputs' 920.9 MHz, against 905.9 MHz. Those of sp and sn act as more degeneration capacitance and add lift: without them it is 889.6 MHz, and without those of the switch nets 899.0 MHz. With none of eq's capacitors it is 906.0 MHz.
- The same lift raises the peaking at rate high to 1.41 dB at slow_cold, 0.09 dB inside the 1.5 dB budget, where the plan keeps 10% of margin. Without the capacitors of sp and sn it is 1.24 dB. They belong mostly to the devices, and taking them away would also take the rate-low bandwidth below 900 MHz, so the layout stays as drawn. In one copy of the deck a C2 of 6.7 um in place of 7 um gave 1.31 dB and 1396.7 MHz at rate high.
- C2 is now 6.7 um square (about 70 fF) in the schematic and the layout. The peaking at rate high is 1.31, 1.28, 1.13 and 0.81 dB at slow_cold, slow_hot, tt and fast_cold, and the bandwidth at rate high 1396.6, 1353.9, 1484.2 and 1580.2 MHz, with the rate-low figures unchanged within 0.2 MHz and the crossing at 66.60 dBohm (``signoff sim signoff/florga.toml tia_ac --corner CORNER`` on 14ef7f8). The 12 MHz of rate-high bandwidth it costs falls on a row that is open anyway.
- eq_ac at slow_hot gives -0.29 and -2.84 dB at 100 MHz and a lift of 0.79 and 5.12 dB at 1.6 GHz, at rate low and rate high, against -0.25, -2.81, 0.49 and 4.86 dB with eq's schematic. supply_ripple at slow_cold gives -0.81 dB at rate low and +1.17 dB at rate high, against -0.78 and +1.24 dB (``signoff sim signoff/florga.toml eq_ac --corner slow_hot`` and ``signoff sim signoff/florga.toml supply_ripple --corner slow_cold`` on 33521e5 and ebb5653).
- At rate low M5 and M6 are off, and C2's plates (capp and capn) were held only by the switches' leakage and junctions. With eq extracted, the model bench's operating point at slow_cold failed gmin and source stepping and fell back to a transient operating point, which the bench refused, and tia_ac at slow_cold logged 4 failed gmin steppings (``signoff sim signoff/florga.toml model --corner slow_cold`` and ``signoff sim signoff/florga.toml tia_ac --corner slow_cold`` on 260cce8). A change of rate would also have started C2 from an unknown charge. Two NMOS pull-downs of 0.5 by 0.13 um (M10 and M11), gated by rateb, now hold the plates at vss at rate low. They close the switch row at both ends, mirrored about the centre line, and the local inverter moved over M11 into the corner between the channel and the loads. The box is 56.4 by 41.6 um (2,349 um2), and ``make floorplan`` gives the same front-end box and net lengths as before. On 2769a12 the block is clean in DRC and matches in LVS with 19 devices (``signoff run signoff/blocks.toml --only drc,lvs``), the model bench passes at slow_cold with no failed stepping, and tia_ac logs none at tt, slow_cold, slow_hot and fast_cold (``signoff sim signoff/florga.toml tia_ac --corner CORNER``). The bandwidth at rate low is now 906.0 and 932.0 MHz at slow_cold and slow_hot, against 905.7 and 931.7 MHz on 260cce8, and at rate high 1385.9 and 1345.0 MHz against 1384.6 and 1343.9 MHz. The peaking at rate high is 1.22 and 1.19 dB against 1.20 and 1.18 dB, and the transimpedance at rate high at the crossing stays at 66.60 dBohm. sp and sn carry 31.6 and 33.2 fF against 30.6 and 33.1 fF, because the rateb track now reaches M10 beside sp's track (``signoff extract signoff/blocks.toml eq`` and scripts/net_wiring.tcl on both commits).

Floorplan
~~~~~~~~~

layout/floorplan.tcl places the drawn blocks' boxes and gives each net between blocks the half perimeter of the box that touches every port's net inside its block, at 0.1 fF per micron; spice/wiring.spice carries these loads, for the front end of spice/florga.spice and for the model bench. The plan asks for 45,000 um2, and the blocks' own boxes add up to 48,559 um2 with the DAC of bb6f4fd and 46,864 um2 with that of 86664b5, so no placement of them can meet it.

- The first placement put the blocks in three rows, the reference and the core, then pa2 (mirrored) and pa1, then the bias cell, the comparator (turned) and the buffer, with the DAC to their right. The box was 349.1 by 186.6 um (65,128 um2, ``make floorplan`` at 013523d), and 342.1 by 186.6 um (63,822 um2) with the DAC of bb6f4fd.
- The DAC now stands under pa1, which shares its inputs with the core's outputs, and the buffer stands on the bias cell's row under pa2, above the comparator. The box is 231.5 by 246.1 um (56,963 um2), s2dp and s2dn fall from 9.2 and 11.5 fF to 7.9 and 7.7 fF, pbias from 30.4 to 19.3 fF, and nbias and pshift rise from 17.8 and 27.0 to 24.3 and 32.9 fF. tia_ac gives 838.3 MHz at slow_cold against 834.5 before (``make floorplan`` and ``signoff sim signoff/florga.toml tia_ac --corner slow_cold``, on 7f32de1).
- Each DAC inverter now stands over its own switch pair, so the code and codeb nets of all bits share two tracks, each bit on its own stretch, and the channel between the steering row and the inverters holds 8 tracks in place of 20. The DAC is 108.6 by 80.5 um (8,743 um2), the rows close up, and the box is 231.5 by 230.5 um (53,351 um2). s2dp and s2dn carry 6.4 and 6.2 fF, and tia_ac gives 842.1 MHz at slow_cold (``make floorplan`` and ``signoff sim signoff/florga.toml tia_ac --corner slow_cold`` on 86664b5).
- Only a smaller DAC can bring the box to the plan's area. A unit array of shared guard rings, about 34 by 19 um, was measured in trial cells and not drawn.
- eq (55.8 by 41.6 um) stands mirrored beside the DAC under pa1's inputs, where the buffer stood, so that its pair faces the DAC and pa1. The buffer moved left over the bias cell and is mirrored too. The box stays 231.5 by 230.5 um (53,351 um2), and the blocks' own boxes now add up to 49,188 um2. s2dp and s2dn carry 9.3 and 9.8 fF against 6.4 and 6.2 fF, eqp and eqn 5.5 and 5.9 fF, and the buffer's inputs 8.2 and 8.6 fF against 4.9 and 5.3 fF (``make floorplan`` on 33521e5). tia_ac gives 905.9 MHz at slow_cold, against 916.6 MHz with the old lengths and eq's estimated 5 fF on each output (``signoff sim signoff/florga.toml tia_ac --corner slow_cold`` on 33521e5 and 097fcff).

Transimpedance chain
--------------------

- At the crossing of ff devices and bcs passives with 1.14 V and 85 C the transimpedance fell to 63.7 dBohm against 66, and to 66.25 dBohm with ss devices and bcs passives (``make crossings`` at commit e921456, extracted core). The second cut had taken the post-amplifiers down to about +0.5 dB each, which left no room for low resistors and slow hot devices together. Their loads went from 2.5 to 3.1 um (24% more). The crossing then gave 66.8 dBohm, and the bandwidth at slow_hot fell from 938 to 900 MHz on the extracted core (``signoff sim crossings/florga_crossings.toml tia_ac`` at those corners). The crossing's transimpedance is now a row of the configuration (fast_cold at 1.14 V and 85 C).
- The same run, with that row's 1.14 V and 85 C applied to every crossing, gave 65.8 dBohm with ss devices and bcs passives at 85 C. The loads went on to 3.3 um, 32% above the second cut's, which gave 66.7 dBohm there and 67.7 dBohm at the fast, hot, low-supply crossing, with 886 MHz at slow_hot and slow_cold on the extracted core (``signoff sim crossings/florga_crossings.toml tia_ac`` at those corners).

- With the comparator clock held high the bandwidth falls from 1005 to 928 MHz at tt and from 829 to 774 MHz at slow_cold, against 800 MHz (``signoff sim signoff/florga.toml tia_ac`` at each corner). The comparator's input pair conducted in evaluation and its gate capacitance loaded the buffer directly. The second comparator sits behind 2 kohm of rppd per side.
- A .nodeset on the latch nodes did not hold the clock-high operating point in a decided state, because ngspice drops it during gmin stepping, so the latch is balanced in that analysis. Its input pair conducts either way, which is what loads the buffer.
- The input noise is 26.8 pA/rtHz at tt against 20 (``signoff sim signoff/florga.toml tia_noise --corner tt``). Noise between MB1's gate and the input node reached the input through the sink, and pbias carried the bias cell's noise into the band. The second input stage below fixed it.

Calibration
-----------

- The first calib_mm and whole decks read their .meas results from the control section, where they do not exist yet, so every run failed (first run of ``bash .ci/run``). The busy and done times are now measured in the control section after the transient.
- Two of 24 mismatch samples leave more than 10 mV after calibration (11.3 mV at tt, sample 6, in ``bash .ci/run`` on a clean clone). The comparator offset of 3.24 mV sigma added directly to a residual that the fixed half-step unit left between -2u and 0. Both were replaced.
- With the kit buffers on the code inputs, a fresh operating point for each code in dac_step needed gmin stepping in 55 of 67 runs at slow_hot and landed on points with nbias at 7e14 V. The same deck with B-sources on the codes needed none. We did not find why. All 64 codes now step through one transient from a single operating point, first with half low and then high.
- The half-step unit now steers into outp after the last decision and is dumped to vss before it. In dac_step at commit b8ad81d, before the second input stage, it moves the output by 0.50 LSB at every corner (0.597 mV against a 1.184 mV step at tt), and the source stays saturated while dumped (drain at 0.49 V at tt).
- With two stored codes, eq_rate rises on the edge that switches half on after the rate-low search, so the rate-low trimmed output never stands on the DAC before done. calib_mm therefore asks for rate high through the calibration and reads the rate-high trimmed output two cycles after done, then lets the host's rate fall and reads the rate-low trimmed output two cycles after eq_rate falls. The run ends 100 ns after done, where the plan asked for three cycles. At rate high no code 0 stands on the DAC, so the unit there comes from code 32 and the second trial code (16 or 48), 32 units apart (``signoff sim signoff/florga.toml calib_mm --corner tt --samples 0`` on the circuit and deck of 51f6cc7: 2.4769 mV a unit at rate low and 1.9152 mV at rate high, 28 cycles from busy to done).

Verilog-A model
---------------

The figures below come from ``signoff sim signoff/florga.toml model --corner CORNER`` at the corner named, at commit be0e931, with the core extracted.

- At slow_hot the first fit of pa2 put a pole in the right half-plane, and the model's AC did not follow the transistors. The fitter now reflects such a pole into the left half-plane and fits the numerator again.
- Without a zero in the reference low-pass the model read about 0.12 dB high at 100 MHz, because vref carries about -38 dB of vrgc at high frequency through the pair's gate capacitance. The low-pass now has a feedthrough zero near 175 MHz.
- The model's input noise is white at the transistors' figure, but its integrated noise comes to 11.1 to 11.3 pA/rtHz against 12.04 (slow_hot and tt), because the transistors' input noise density rises with frequency. The noise row is judged on the transistors, and the bathtub in doc/records.rst uses the model's own output noise.
- With the post-amplifiers' degeneration capacitor left out, the model's bandwidth error grows from about 2% to 5.6 to 7.5% (doc/records.rst), because a fit of fixed order places the load pole less well once its zero is gone.
- The eye counted only the nominal chain's trimmed offset, about 0.1 mV. It now runs with the specification's 10 mV at both polarities and keeps the worse. The negative polarity closes it more, to 70.5, 79.4, 72.5 and 64.5% at tt, slow_cold, slow_hot and fast_cold, against 73.8, 81.9, 75.4 and 68.9% for the positive (``signoff sim signoff/florga.toml model --corner CORNER`` at df8064a, core extracted).
- The intersymbol interference is mostly baseline wander behind the reference low-pass, not bandwidth. In the fast_cold model, poles ten times higher still left 88% with no offset, and a low-pass corner at half its frequency gave 95%. The low-pass can't be slowed without breaking the start-up row, so we raised the gain instead. The post-amplifier loads went from 3.3 to 4.0 um (about +1.4 dB each), and the degeneration capacitor from 40 to 47 um, which moves the zero from 0.74 to 0.50 GHz at fast_cold and wins back most of the bandwidth.
- The eye with 10 mV is then 75.6, 82.8, 78.0 and 71.5% with the core extracted, and 76.0, 82.1, 77.5 and 72.4% on the schematic (same bench at a7f5d05). The extracted core there is the drawn one, still without the new tail, which adds 0.7 dB at fast_cold.
- The gain costs bandwidth and headroom. tia_ac gives 874 and 875 MHz at slow_cold and slow_hot against 886, 0.15 dB of peaking, and 74.7 dBohm at fast_cold, 70.5 dBohm at the fast, hot, low-supply crossing (``signoff sim signoff/florga.toml tia_ac --corner tt,slow_cold,slow_hot,fast_cold`` at a7f5d05). The lower output common mode of the post-amplifiers takes about 30 mV from the pa2 and outbuf tails, which keep 75 to 90 mV of Vds - (Vgs - Vth) at the slow corners, close to pa1's 57 to 88 mV (operating point of the tia_ac deck on the schematic, read from the devices).
- With the drawn DAC's small switches the model's bandwidth error rose from 1.29% to 11.4 to 12.7% at the four corners, against 10% (CI of 717a640). The sb nodes of the low bits leave the pair's outputs through their switches in the band, which bends the pair's response into a slow droop (-0.3 dB at 300 MHz, -2.1 dB at 1 GHz at tt), and the single pole fitted to it sat at 1.8 GHz with a 1.3 dB error. The pair now has a zero and a pole pair in the model and in the fit, as the post-amplifiers have, and the model bench carries the floorplan's wire loads in place of its own estimates. At fast_cold the error is 0.62% and the eye 72.3% (``signoff sim signoff/florga.toml model --corner fast_cold`` on 919dc48).

The equaliser gave the model a stage between the pair and pa1 with one filter for each rate, and the model bench a transistor chain with eq at each rate. The failures below were met on the way to 557f0c0 and a6525b6.

- The first run of the bench with eq stopped at tt with a Tcl error in fit::pair_of (``signoff sim signoff/florga.toml model --corner tt`` on the change that became 557f0c0). At rate low eq's two poles are a complex pair (4.8 GHz, Q 0.53 at tt), which the fit returns as one factor, while the pair's and the post-amplifiers' poles had always come back real. pair_of now takes one complex pair or two real poles and refuses anything else.
- ngspice reads ``eq`` as its equality operator, so a vector named eq in the transistor deck gave a syntax error and no response was written (a hand run of the deck with eq added, before 557f0c0). The vector is named equaliser.
- Each model burst starts from the dark, so the reference low-pass has to settle to the light's mean before the counted bits. At slow_hot the 2.5 Gb/s eye with 10 mV (worse polarity) was 19.6% after one PRBS7 period, 61.9% after four and 67.0% after eight, against 66.5% after sixteen or more. The bench runs sixteen periods (813 ns) at 2.5 Gb/s. The same test at 1.25 Gb/s gave 76.8% after today's four periods and 76.5% after eight or more, so today's figure there reads 0.3 points high. We left the rate-low burst as it is, since the locked eye row is judged on it. These were hand runs of the bench's run_eyes with the slow_hot parameters of a model run, on the change that became 557f0c0.
- With the transistor chain at both rates the bench takes 37 to 39 s of CPU at tt, against 21 to 25 s for the bench of ebb5653 (each run three times, alternately, on one machine, at a6525b6). ``option noopiter`` halved the transistor decks and left every figure unchanged at tt, slow_hot and fast_cold, but at slow_cold one operating point failed gmin and source stepping and fell back to a transient operating point, which the bench refused (``signoff sim signoff/florga.toml model --corner slow_cold`` on the change that became 557f0c0). We dropped it. The eye search now starts at the counted bits rather than at the start of the trace, which saves about 3 s over the four eyes.
- The first equaliser in the model blended the time constants of the two sets with the rate pin. OpenVAF turns a ddt whose coefficient follows a node into an implicit equation, and a calibration record deck stopped with a timestep too small at 23 ps (``signoff sim records/florga_records.toml calibration_record --corner tt -D offsets=6 -D jobs=3``, the new record on 557f0c0). The old record deck did the same with this model at 2 ps, while the model bench's own transients had run. Each set now has its own filter with constant coefficients, and the rate pin picks between their outputs. The model bench's figures are unchanged to every printed digit at the four corners (a6525b6).
- In the same run ngspice's non-zero exit on the failed decks made xargs fail, which stopped the record before its summary. Each deck is now judged by its own log.
- In the short record at tt (eight offsets, a6525b6), one offset at +55.1 units was left at 1.125 units in both modes (2.79 mV at rate low, 2.00 mV at rate high). Its trial at code 4 put +0.31 mV on the outputs at rate low and +0.22 mV at rate high, and the drawn comparator, whose own offset is -0.341 mV without mismatch, read both as negative. Nothing was changed, since the residual stays well inside the specification's 10 mV.

Calibration controller
----------------------

- The kit's KLayout deck gives 15 errors on the routed controller, every one a global density or fill-coverage rule. The block alone is far below those densities, which bind the chip after its fill, so the flow's DRC count leaves out the density rules and says so (doc/calibration_controller.rst).

Equaliser
---------

eq sits between the pair and pa1 and serves the 2.5 Gb/s mode. It is a source-degenerated NMOS pair of pa1's size (20 um by 0.15 um) with rppd loads of about 670 ohm and split tails copied from nbias, about 0.39 mA a side at tt. Three branches join its sources:

- an rppd of about 1.3 kohm in two halves and a fixed cap_cmim of about 90 fF (C1), in use at both rates
- a cap_cmim of about 75 fF (C2) between two 16 um NMOS switches, which rate turns on
- an rppd of about 1.4 kohm with a 4 um switch in its middle, which a local inverter turns on at rate low

At rate low eq gives about 0 dB at 100 MHz, and C1 lifts 1.6 GHz by 0.1 to 0.5 dB, which offsets its own output pole. At rate high the parallel rppd is off and C2 is in, which gives about -3 dB at 100 MHz and a zero near 0.6 GHz. The switches' on-resistance and junction capacitance are in the schematic. The wire loads in the cell, and those of its outputs, rate, cmpen and the gated clock in spice/wiring.spice, are estimates until eq is drawn and placed.

The figures below come from ``signoff sim signoff/florga.toml BENCH --corner CORNER`` at b989f81, with every other block extracted and eq as its schematic. The fast, hot, low-supply crossing (ff devices, bcs passives, 1.14 V, 85 C) is the at point that tia_ac runs at fast_cold, and eq_ac was run there with ``--at temp=85 --at vdd=1.14``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Crossing
   * - Transimpedance at 100 MHz, rate low (dBohm)
     - 75.72
     - 79.81
     - 75.82
     - 74.57
     - 69.30
   * - Same, rate high (dBohm)
     - 72.90
     - 77.02
     - 73.25
     - 71.70
     - 66.64
   * - Bandwidth, rate low (MHz)
     - 986.8
     - 907.7
     - 933.8
     - 1051.8
     - 1057.1
   * - Same, rate high (MHz)
     - 1492.5
     - 1409.4
     - 1365.4
     - 1583.2
     - 1487.6
   * - Peaking, rate low (dB)
     - 0.02
     - 0.08
     - 0.06
     - 0.00
     - 0.00
   * - Same, rate high (dB)
     - 1.07
     - 1.26
     - 1.24
     - 0.74
     - 0.75
   * - Input noise to 800 MHz, rate low (pA/rtHz)
     - 12.23
     - 10.87
     - 12.52
     - 12.49
     -
   * - Input noise to 1.6 GHz, rate high (pA/rtHz)
     - 13.68
     - 12.15
     - 14.12
     - 13.57
     -
   * - Worst output per volt of vdd, rate low (dB)
     - -2.49
     - -0.78
     - -3.68
     - -1.96
     -
   * - Same, rate high (dB)
     - -0.55
     - 1.24
     - -1.75
     - -0.17
     -
   * - eq gain at 100 MHz, rate low (dB)
     - -0.35
     - 0.18
     - -0.25
     - -0.46
     - -1.10
   * - Same, rate high (dB)
     - -3.18
     - -2.60
     - -2.81
     - -3.33
     - -3.76
   * - eq lift at 1.6 GHz, rate high (dB)
     - 4.79
     - 5.19
     - 4.86
     - 4.25
     - 4.11
   * - eq input and output common mode (V)
     - 0.915, 0.934
     - 0.886, 0.870
     - 0.859, 0.863
     - 0.967, 1.006
     - 0.858, 0.888
   * - eq supply current (mA)
     - 0.787
     - 0.732
     - 0.744
     - 0.833
     - 0.817

The rate-low bandwidth was 846.9, 874.0 and 931.0 MHz at slow_cold, slow_hot and tt before eq, read with the comparator's clock low as now (tia_ac at 37a3694). With eq, whole gives 8.37 mW at tt, 13 calibration cycles and no bit error at the four corners, and calib_mm leaves at most 3.80 mV after calibration with at least 101.5 mV of DAC margin. offset_range over 40 samples at slow_cold (``--samples 40``) gives a mean of -0.016 and a sigma of 0.194 for the untrimmed offset over the half range at rate low, and 0.001 and 0.203 at rate high, so the mean plus and minus 3 sigma stays within 0.61 in both modes. The same bench at fast_cold and slow_hot (40 samples each, at 704cc1b) stays within 0.54 and 0.58.

The trials below were hand runs of the tia_ac and supply_ripple decks as signoff wrote them at 37a3694, with eq, the new pins and the clock gate added in copies outside the tree, an AC sweep of 50 points a decade and the comparator's clock stopped. They were not committed. Peaking was held to 1.4 dB at the worst of the four corners unless said otherwise.

- The first cut had about 1.6 kohm and 210 fF between the sources at rate high, and its lift of about 5 dB levelled off near 1.4 GHz. It gave 2.2 to 2.4 dB of peaking at tt, slow_cold and slow_hot and only 1.40 GHz at slow_hot. The chain falls by about 13 dB per octave near 1.6 GHz at slow_hot, and the input stage takes 5.8 of the 11.8 dB that it loses at 1.66 GHz (the pair 3.2 dB, pa2 1.7 dB and the buffer 1.5 dB, while pa1 gains 0.4 dB). A degenerated pair's lift rises by at most 6 dB per octave and stops at gm·RL over its gain at 100 MHz. A zero low enough for 8.5 dB at 1.6 GHz lifts 0.5 to 0.8 GHz by 2 to 4 dB, where the chain has barely fallen. The zero now sits where the worst corner peaks by about 1.25 dB.
- The bandwidth at rate high misses 1.6 GHz after three attempts. With one section, pair widths of 14 to 56 um and 1.4 to 2 kohm of degeneration, the best was 1395 MHz at slow_hot (30 um). Wider pairs loaded the pair's outputs more than their gm gained (1350 MHz at 56 um). Two RC sections in series, with zeros from 0.4 to 1.2 GHz in ratios of 1 to 3, gave at best 1393 MHz. Neutralising caps of 6 to 20 fF from each input to the opposite output, and loads of 700 or 860 ohm with the tail current to match, stayed within 15 MHz of one section. An ideal shelf fitted to the chain's response, moving with the rppd and MIM corners, reaches 1.6 GHz at slow_hot within 1.5 dB of peaking only with about 13 dB from 100 MHz to the top and two zeros, or 18 dB and one zero. At -3.8 dB at 100 MHz that asks for gm·RL near 3 with the output pole at 5 GHz, while a 40 um pair at 0.8 mA gave at most about +8 dB at 1.6 GHz with its sources shorted by 3 pF. The design keeps 1365.4 MHz at slow_hot.
- With 780 ohm loads eq's outputs sat at 0.82 to 0.83 V at the slow corners against 0.86 to 0.89 V at the pair's outputs, which took 48 mV from pa1's tail Vds at slow_cold (0.191 against 0.239 V). The loads went to about 670 ohm and the pair to 0.15 um, which lifted the outputs to 0.863 and 0.870 V and eq's own sources by about 20 mV.
- With C1 out, rate low fell to 811 MHz at slow_cold, because nothing offset eq's output pole. C1 of 75 fF gave 883 MHz with -1.14 dB of supply rejection there, and 90 fF gives 907.7 MHz with -0.78 dB, which keeps 0.5 dB of margin.
- Cap switches of 4 and 8 um cost about 57 and 24 MHz at slow_hot at rate high, because their on-resistance in series with C2 cut the lift at 1.6 GHz. They are 16 um.
- The supply rejection at rate high is +1.24 dB at slow_cold near 1.74 GHz against 0 dB. The ripple reaches the pair as the difference of vrgc and vref, which rises from -28.3 dB per volt of vdd at 100 MHz to -15.8 dB at 2 GHz at slow_cold (hand run without eq), and eq lifts it as it lifts the signal. At rate low the worst point is already at 1.66 GHz. eq cannot tell the ripple from the signal, so only the reference's supply replica above 1 GHz can recover this. A larger last replica capacitor in the reference low-pass did (Reference low-pass, above).
- startup was not run through the configuration, because its deck still carries the old pin list. A hand run of its deck at slow_hot with cmpen and rate tied low gave 45.77 cycles to 0.25 mV (settle_count.tcl on its trace, at b989f81).

Loop-gain benches
-----------------

- rgc_loop and bias_loop took the double injection's current ratio as i(vinj)/(1 + i(vinj)). Vinj runs from the returning node to the injected node, so i(vinj) is the current that the returning side sends into the injected node and 1 + i(vinj) the current into the forward side, and the ratio is -i(vinj)/(1 + i(vinj)). The missing sign matters little only where the forward side's impedance is far above the returning side's, so the booster loop read 77.4 deg at tt and the bias loop 80.2 deg (CI of 10cc000). Both benches now take the loop gain from benches/double_injection.inc, and tests/measure.test checks it on two transconductors with poles, broken where both sides keep a finite impedance. The old ratio gave 139.9 deg there against 48.2 deg worked by hand, and the corrected one gives 48.17 deg. The clean-clone CI run of 1215377 gives 69.1, 69.9, 69.6 and 68.4 deg for the booster loop and 79.5, 79.5, 82.6 and 77.3 deg for the bias loop at tt, slow_cold, slow_hot and fast_cold. The phase margins given above in these notes were read with the old ratio.
