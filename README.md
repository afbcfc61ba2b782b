# Florga

Florga is the optical receiver front end of a 1.25 Gb/s fibre-link transceiver on IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, 0 to 85 C). It turns the current of a 0.25 pF photodiode into a differential voltage for a 200 fF load. A regulated-cascode input stage with cascaded local feedback drives a single-to-differential pair whose reference comes through an rppd and cap_cmim low-pass. Two degenerated post-amplifiers and an output buffer follow. At start-up a 6-bit PMOS steering DAC, a StrongARM comparator and a SystemVerilog successive-approximation controller, co-simulated through Verilator, cancel the offset of the chain.

```
 iin ──► rgc ──┬──────────► s2d ──► pa1 ──► pa2 ──► outbuf ──┬──► outp/outn, 200 fF
               └─► reflp ─►  ▲                               ▼
                             └── caldac ◄── cal_ctrl ◄────── comp
```

## Results

doc/datasheet.rst is the datasheet, with every row at every corner, the pins and the controller's ports, the main curves, and what was not run. Its tables still give the earlier run of 505e319, with only the core extracted, because the tables' generator stops on a row without a figure. The figures below come from `bash .ci/run` on a clean clone of commit 874cd82 (2026-12-23). That run ended SIGNOFF PASS for core and for blocks, and SIGNOFF FAIL for florga: the comparator's offset sigma had 3 of 80 runs without a decision, and the planted degeneration-cap fault was no longer caught. Both are now listed in signoff/pending and were not run again. "All but the DAC" means every block drawn and extracted except the DAC, which is simulated as its schematic with estimated wire loads, and the wire loads between blocks come from the floorplan.

| Figure | Worst corner | Value | Blocks extracted | Limit |
|---|---|---|---|---|
| Transimpedance at 100 MHz | fast_cold | 74.9 dBohm | all but the DAC | at least 66 dBohm |
| Transimpedance, ff and bcs at 1.14 V and 85 C | that crossing | 70.4 dBohm | all but the DAC | at least 66 dBohm |
| Bandwidth, worse clock level | slow_cold | 855.7 MHz | all but the DAC | at least 800 MHz |
| Peaking | slow_cold | 0.10 dB | all but the DAC | at most 1.5 dB |
| Input noise (.noise estimate) | fast_cold | 12.0 pA/rtHz | all but the DAC | at most 20 pA/rtHz |
| Input resistance at 100 MHz (stretch) | slow_hot | 29.9 ohm | all but the DAC | at most 50 ohm |
| Booster load saturation margin | slow_cold | 156 mV | core, bias, reference | at least 100 mV |
| Pair tail saturation margin | slow_cold | 110 mV | core, bias, reference | at least 100 mV |
| Supply ripple to differential output, 1 MHz to 2 GHz | fast_cold | -1.82 dB | all but the DAC | at most 0 dB |
| Start-up to 0.25 mV | slow_hot | 45.6 cycles | all but the DAC | at most 50 |
| Trimmed offset, 6 samples a corner | fast_cold | 3.04 mV | all but the DAC | at most 10 mV |
| DAC margin, same samples | slow_hot | 59.4 mV | all but the DAC | at least 0 |
| Calibration, busy to done | every corner | 13 cycles | all but the DAC | at most 40 |
| Bit errors of a 127-bit PRBS7 burst | every corner | 0 | all but the DAC | 0 |
| Mean supply power from done | tt | 7.40 mW | all but the DAC | at most 10 mW |
| Booster-loop phase margin | fast_cold | 77.3 deg | rgc schematic copy | at least 45 deg |
| Bias replica-loop phase margin | fast_cold | 78.4 deg | bias, core, reference | at least 45 deg |
| Comparator offset sigma, 20 samples | slow_hot | no figure (3 runs undecided) | comparator | at most 2 mV |
| Model bandwidth error against the transistors | slow_hot | 1.29% | all but the DAC | at most 10% |
| Model eye with 10 mV of offset, 127-bit PRBS7 (stretch) | fast_cold | 72.2% | all but the DAC | at least 70% |
| Controller testbench failures, reset test unknown outputs | | 0 and 0 | | 0 |
| Routed controller violations (route, antenna, DRC) | | 0 | | 0 |
| Controller slack, slow and fast corners with 5% derate | | 0.350 and 0.112 ns | | at least 0 |

The drawn blocks alone (signoff/blocks.toml, nominal, each driven and loaded by the drawn core and its neighbours) give at worst 0.95 dB of post-amplifier peaking, 0 dB of buffer peaking, -0.78 mV of comparator offset, a largest DAC step of 4.00 mV at the output, 45.6 cycles of start-up and 78.3 deg of bias-loop phase margin, all met. The model rows compare the Verilog-A model, fitted at each corner, with the transistor chain in the same run, and the model eye counts the whole 10 mV of trimmed offset that the specification allows, at the polarity that closes it more. The controller's rows come from its own bench and its OpenROAD flow, described in doc/calibration_controller.rst. The planted faults in the core's schematic and layout, in the comparator's layout (a cross-coupled cap on the wrong drain, caught by LVS) and in the controller are caught. The degeneration cap left out of the post-amplifier's schematic is not, as above.

Every block is drawn by its own Magic script in layout/, with the shared procedures of layout/draw.tcl, and each is clean in the kit's DRC and matches its schematic in LVS. The core (layout/core.tcl) measures 10,937 um2. The other blocks are signed off alone in signoff/blocks.toml. layout/floorplan.tcl places them in the order of the signal, and the front end's area is the floorplan's box, 349.1 by 186.6 um or 65,128 um2 (`make floorplan`). That misses the plan's 45,000 um2, because the DAC is drawn with one guard ring per device (11,110 um2). doc/core_layout.png and doc/floorplan.png show the core and the floorplan, and are written by `make layout_png` (layout/plot.py).

signoff/pending lists what no row holds. The drawn DAC is judged alone, but the front end still simulates its schematic, because its extracted netlist took the bandwidth to 754.3 MHz at slow_cold for a reason not found yet. The plan's budgets that are missed are the front end's area (65,128 against 45,000 um2), the bandwidth with the blocks extracted (855.8 and 877.5 MHz at slow_cold and slow_hot against 900, after three recorded attempts), the redrawn core's bandwidth (against 950), the wiring on in, g1 and vrgc (47.0, 44.3 and 23.8 fF against 20 fF each) and the input pole pair (2.52 GHz against 3 GHz at slow_hot). The crossing of ss devices with bcs passives at 85 C is listed too, because no row can hold it.

![core layout](doc/core_layout.png)

![floorplan](doc/floorplan.png)

## Use

The project needs the `signoff` command, which is installed on the design machines. Only a last line of SIGNOFF PASS is signed off. A failing item that stands in signoff/pending makes the run end SIGNOFF OPEN, and the project's own rows there (keys with no colon) list what no row holds.

- Main job, the whole-circuit bench at typical: `make all && signoff sim signoff/florga.toml whole --corner tt`
- Tests, as .ci/run calls them: `make test`

CI on a clean clone of 82d8599, run as `HOME=$(mktemp -d) CI=true /usr/bin/time -f '%e s wall, %U s user + %S s system CPU' bash .ci/run` on a machine with 8 cores (nproc), passed (exit 0): blocks and core ended SIGNOFF PASS, and florga ended SIGNOFF OPEN on the two pending items above. It took 1,235 s (20 min 35 s) of wall time and 7,188 s of CPU time (7,135 s user, 53 s system), 119.8 CPU-minutes against a budget of 200. On a machine with 2 cores that is about 60 minutes, inside the 120 allowed. The run of 874cd82 (figures above) took 1,254 s and 121.6 CPU-minutes. Extracting the drawn blocks nearly tripled the CPU time of the run of 0cb1b4e (44.1 CPU-minutes), mostly in whole, calib_mm and comp_offset.

Outside CI:

- `make crossings` runs each block's shortest bench at the crossings beyond the four corners.
- `make records` runs the long records through the model (`record_eye`, `record_calibration`, `record_fault`).
- `make plots RUN=DIR` and `make datasheet_tables RUN=DIR RUN_ID=NAME` rewrite the datasheet's plots and tables from a sign-off run's build/signoff folder.
- `make layout` draws every block, `make floorplan` places them and prints the box and the lengths between blocks, `make layout_png` plots the core and the floorplan, and `make wiring` prints the wiring on the core's nets from its extracted netlist.

.ci/run installs the Debian packages that the build and tests need (make, tcl, g++, gnuplot-nox for the plot tests, and python3, python3-yaml and time for the OpenROAD flow's makefile), and rsync for the lock copy, and then calls `make test`. xschem, ngspice, Verilator, Icarus Verilog, OpenVAF, Magic, KLayout, OpenROAD-flow-scripts with its Yosys and OpenROAD, `signoff` and the IHP SG13G2 PDK come with the design machine's image and are checked for, not installed.
