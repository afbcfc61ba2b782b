# Florga

Florga is the optical receiver front end of a 1.25 Gb/s fibre-link transceiver on IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, 0 to 85 C), with a 2.5 Gb/s mode. It turns the current of a 0.25 pF photodiode into a differential voltage for a 200 fF load. A regulated-cascode input stage with cascaded local feedback drives a single-to-differential pair whose reference comes through an rppd and cap_cmim low-pass. An equaliser, switched by the rate pin, two degenerated post-amplifiers and an output buffer follow. At start-up a 6-bit PMOS steering DAC, a StrongARM comparator and a SystemVerilog successive-approximation controller, co-simulated through Verilator, cancel the offset of the chain at each rate and store both codes.

```
 iin ──► rgc ──┬──────────► s2d ──► eq ──► pa1 ──► pa2 ──► outbuf ──┬──► outp/outn, 200 fF
               └─► reflp ─►  ▲       ▲ rate                         ▼
                             └── caldac ◄── cal_ctrl ◄──────────── comp
```

## Results

doc/datasheet.rst is the datasheet, with every row at every corner, the pins and the controller's ports, the 2.5 Gb/s mode, the main curves, and what was not run. Its tables and the figures below come from `bash .ci/run` on a clean clone of commit 1be6671 (2026-12-24). It ended SIGNOFF PASS for core and blocks, and SIGNOFF OPEN for florga, whose one missed row, the bandwidth of the 2.5 Gb/s mode, stands in signoff/pending. Every block is drawn and extracted in every figure below, eq and the DAC included, with the wire loads between blocks from the floorplan, except where the table names fewer blocks.

| Figure | Worst corner | Value | Blocks extracted | Limit |
|---|---|---|---|---|
| Transimpedance at 100 MHz | fast_cold | 74.5 dBohm | every block | at least 66 dBohm |
| Transimpedance, ff and bcs at 1.14 V and 85 C | that crossing | 69.3 dBohm | every block | at least 66 dBohm |
| Bandwidth | slow_cold | 905.4 MHz | every block | at least 800 MHz |
| Peaking | slow_cold | 0.07 dB | every block | at most 1.5 dB |
| Input noise (.noise estimate) | slow_hot | 12.5 pA/rtHz | every block | at most 20 pA/rtHz |
| Input resistance at 100 MHz (stretch) | slow_hot | 29.9 ohm | every block | at most 50 ohm |
| Booster load saturation margin | slow_cold | 156 mV | core, bias, reference | at least 100 mV |
| Pair tail saturation margin | slow_cold | 110 mV | core, bias, reference | at least 100 mV |
| Supply ripple to differential output, 1 MHz to 2 GHz | slow_cold | -1.24 dB | every block | at most 0 dB |
| Start-up to 0.25 mV | slow_hot | 45.8 cycles | every block | at most 50 |
| Trimmed offset, 6 samples a corner | tt | 3.99 mV | every block | at most 10 mV |
| DAC margin, same samples | slow_hot | 120.8 mV | every block | at least 0 |
| Untrimmed offset over the DAC half range, 40 samples, mean and 3 sigma | slow_cold | -0.570 | every block | -0.75 to 0.75 |
| Calibration of both rates, busy to done | every corner | 28 cycles | every block | at most 40 |
| Bit errors of a 127-bit PRBS7 burst at 1.25 Gb/s | every corner | 0 | every block | 0 |
| Mean supply power from done | tt | 8.26 mW | every block | at most 10 mW |
| Booster-loop phase margin | fast_cold | 68.4 deg | rgc schematic copy | at least 45 deg |
| Bias replica-loop phase margin | fast_cold | 77.3 deg | bias, core, reference, DAC | at least 45 deg |
| Comparator offset sigma, 20 samples | fast_cold | 0.77 mV | comparator | at most 2 mV |
| Model bandwidth error against the transistors | slow_cold | 1.62% | every block | at most 10% |
| Model eye with 10 mV of offset, 127-bit PRBS7 (stretch) | fast_cold | 71.1% | every block | at least 70% |
| Controller testbench failures, reset test unknown outputs | | 0 and 0 | | 0 |
| Routed controller violations (route, antenna, DRC) | | 0 | | 0 |
| Controller slack, slow and fast corners with 5% derate | | 0.322 and 0.110 ns | | at least 0 |

At rate high, the 2.5 Gb/s mode, the project's own rows give:

| Figure | Worst corner | Value | Limit |
|---|---|---|---|
| Transimpedance at 100 MHz | fast_cold | 71.7 dBohm | at least 66 dBohm |
| Transimpedance, ff and bcs at 1.14 V and 85 C | that crossing | 66.6 dBohm | at least 66 dBohm |
| Bandwidth | slow_hot | 1345 MHz | at least 1600 MHz, missed, open |
| Peaking | slow_cold | 1.21 dB | at most 1.5 dB |
| Input noise to 1.6 GHz (.noise estimate) | slow_hot | 14.0 pA/rtHz | at most 20 pA/rtHz |
| Supply ripple to differential output, 1 MHz to 2 GHz | slow_cold | -0.47 dB | at most 0 dB |
| Bit errors of a 127-bit PRBS7 burst at 2.5 Gb/s, after a change of rate in the light | every corner | 0 | 0 |
| Trimmed offset and DAC margin, 6 samples a corner | slow_cold, slow_hot | 3.23 mV, 93.2 mV | at most 10 mV, at least 0 |
| Untrimmed offset over the DAC half range, 40 samples | slow_cold | -0.603 | -0.75 to 0.75 |
| Model bandwidth error | slow_cold | 3.10% | at most 10% |
| Model eye at 2.5 Gb/s with 10 mV of offset (stretch) | fast_cold | 65.8% | at least 70%, missed |

The drawn blocks alone (signoff/blocks.toml, nominal, each driven and loaded by the drawn core and its neighbours) give at worst 0.96 dB of post-amplifier peaking, 0 dB of buffer peaking, -0.65 mV of comparator offset, a largest DAC step of 7.32 mV at the output, 45.8 cycles of start-up and 77.3 deg of bias-loop phase margin, all met. The model rows compare the Verilog-A model, fitted at each corner and at both rates, with the transistor chain in the same run, and the model eyes count the whole 10 mV of trimmed offset that the specification allows, at the polarity that closes each more. The controller's rows come from its own bench and its OpenROAD flow, described in doc/calibration_controller.rst. The planted faults are caught: in the core's schematic and layout, in the comparator's layout (a cross-coupled cap on the wrong drain, caught by LVS), in the post-amplifier's schematic and layout (the degeneration cap left out, caught by the bandwidth row), in the equaliser's schematic and layout (its rate-high capacitor's width typed 16.4 um in place of 6.4 um, caught by the rate-high peaking row) and in the controller.

Every block is drawn by its own Magic script in layout/, with the shared procedures of layout/draw.tcl, and each is clean in the kit's DRC and matches its schematic in LVS. The core (layout/core.tcl) measures 10,937 um2 and eq 2,349 um2. The other blocks are signed off alone in signoff/blocks.toml. layout/floorplan.tcl places them in the order of the signal, and the front end's area is the floorplan's box, 231.5 by 230.5 um or 53,351 um2 (`make floorplan` at 2769a12). That misses the plan's 45,000 um2: the blocks' own boxes add up to 49,213 um2, of which the DAC, drawn with one guard ring per device, takes 8,743 um2 and the reference low-pass 13,419 um2. doc/core_layout.png and doc/floorplan.png show the core and the floorplan, and are written by `make layout_png` (layout/plot.py).

signoff/pending lists every row that is missed and what no row holds, each item after three recorded attempts. The row missed is the bandwidth at rate high. The plan's budgets that are missed are the front end's area (53,351 against 45,000 um2), the redrawn core's bandwidth (against 950 MHz), the wiring on in, g1 and vrgc (47.0, 44.3 and 23.8 fF against 20 fF each) and the input pole pair (2.52 GHz against 3 GHz at slow_hot). The crossing of ss devices with bcs passives at 85 C is listed too, because no row can hold it: it gives 67.4 dBohm at rate low and 64.9 dBohm at rate high against 66.

![core layout](doc/core_layout.png)

![floorplan](doc/floorplan.png)

## Use

The project needs the `signoff` command, which is installed on the design machines. Only a last line of SIGNOFF PASS is signed off. A failing item that stands in signoff/pending makes the run end SIGNOFF OPEN, and the project's own rows there (keys with no colon) list what no row holds.

- Main job, the whole-circuit bench at typical: `make all && signoff sim signoff/florga.toml whole --corner tt`
- Tests, as .ci/run calls them: `make test`

CI on a clean clone of 1be6671, with the shared lock beside it, run as `HOME=$(mktemp -d) CI=true /usr/bin/time -f '%e s wall, %U s user + %S s system CPU' bash .ci/run` under `taskset -c 0,1`, so on 2 cores (nproc 2), passed (exit 0). core and blocks ended SIGNOFF PASS and florga SIGNOFF OPEN on its one pending row. It took 5,940 s (99 min 0 s) of wall time and 11,749 s of CPU time (11,688 s user, 61 s system), 195.8 CPU-minutes, inside the 120 minutes allowed and the budget of 200 CPU-minutes. The same 2-core run of 2e93bee, before dac_coverage read its codes in one sweep (doc/corners.rst), took 7,024 s (117 min 4 s) and 231.7 CPU-minutes, with other runs on the machine's other cores for its last 35 minutes. A clean-clone run of 1215377 on all 8 cores of the same machine took 2,308 s (38 min 28 s) and 280.5 CPU-minutes, because eight runs at a time each run more slowly: from the runs' file times, a calib_mm run took about 316 s there and 247 s on 2 cores. On the machine of the earlier runs, the clean-clone run of 10cc000 took 1,413 s and 171.5 CPU-minutes on 8 cores.

Each bench's share below is the CPU time of one run at tt on the tree of feba588, times its runs in one CI run (doc/corners.rst gives the method). The shares add up to about 180 CPU-minutes, a little above the measured total, because each call holds signoff's own start-up and the corners differ. The checks other than the benches (extraction, DRC, LVS) and the build are not in them. dac_coverage has since been cut to about 40% of its CPU time a run (doc/corners.rst).

| Bench | Runs per CI | CPU-minutes | Share |
|---|---|---|---|
| calib_mm | 24 | 68.8 | 38% |
| whole | 4 | 42.4 | 24% |
| dac_coverage | 160 | 28.4 | 16% |
| comp_offset | 84 | 13.4 | 7% |
| startup | 8 | 6.4 | 4% |
| tia_ac | 13 | 5.0 | 3% |
| sar_flow | 1 | 3.8 | 2% |
| model | 4 | 2.8 | 2% |
| sar_tb | 2 | 2.0 | 1% |
| every other bench | 44 | 7.2 | 4% |

Outside CI:

- `make crossings` runs each block's shortest bench at the crossings beyond the four corners.
- `make records` runs the long records through the model (`record_eye`, `record_calibration`, `record_fault`).
- `make plots RUN=DIR` and `make datasheet_tables RUN=DIR RUN_ID=NAME` rewrite the datasheet's plots and tables from a sign-off run's build/signoff folder.
- `make layout` draws every block, `make floorplan` places them and prints the box and the lengths between blocks, `make layout_png` plots the core and the floorplan, and `make wiring` prints the wiring on the core's nets from its extracted netlist.

.ci/run installs the Debian packages that the build and tests need (make, tcl, g++, gnuplot-nox for the plot tests, and python3, python3-yaml and time for the OpenROAD flow's makefile), and rsync for the lock copy, and then calls `make test`. xschem, ngspice, Verilator, Icarus Verilog, OpenVAF, Magic, KLayout, OpenROAD-flow-scripts with its Yosys and OpenROAD, `signoff` and the IHP SG13G2 PDK come with the design machine's image and are checked for, not installed.
