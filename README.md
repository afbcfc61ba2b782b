# Florga

Florga is the optical receiver front end of a 1.25 Gb/s fibre-link transceiver on IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, 0 to 85 C). It turns the current of a 0.25 pF photodiode into a differential voltage for a 200 fF load. A regulated-cascode input stage with cascaded local feedback drives a single-to-differential pair whose reference comes through an rppd and cap_cmim low-pass. Two degenerated post-amplifiers and an output buffer follow. At start-up a 6-bit PMOS steering DAC, a StrongARM comparator and a SystemVerilog successive-approximation controller, co-simulated through Verilator, cancel the offset of the chain.

```
 iin ──► rgc ──┬──────────► s2d ──► pa1 ──► pa2 ──► outbuf ──┬──► outp/outn, 200 fF
               └─► reflp ─►  ▲                               ▼
                             └── caldac ◄── cal_ctrl ◄────── comp
```

## Results

doc/datasheet.rst is the datasheet, with every row at every corner, the pins and the controller's ports, the main curves, and what was not run. Its tables and the figures below come from `bash .ci/run` on a clean clone of commit f75b9ca (2026-12-23), which ended SIGNOFF PASS for core, blocks and florga. "Every block" means every block drawn and extracted, DAC included, with the wire loads between blocks from the floorplan.

| Figure | Worst corner | Value | Blocks extracted | Limit |
|---|---|---|---|---|
| Transimpedance at 100 MHz | fast_cold | 74.9 dBohm | every block | at least 66 dBohm |
| Transimpedance, ff and bcs at 1.14 V and 85 C | that crossing | 70.3 dBohm | every block | at least 66 dBohm |
| Bandwidth, worse clock level | slow_cold | 842.1 MHz | every block | at least 800 MHz |
| Peaking | tt | 0.05 dB | every block | at most 1.5 dB |
| Input noise (.noise estimate) | fast_cold | 11.9 pA/rtHz | every block | at most 20 pA/rtHz |
| Input resistance at 100 MHz (stretch) | slow_hot | 29.9 ohm | every block | at most 50 ohm |
| Booster load saturation margin | slow_cold | 156 mV | core, bias, reference | at least 100 mV |
| Pair tail saturation margin | slow_cold | 110 mV | core, bias, reference | at least 100 mV |
| Supply ripple to differential output, 1 MHz to 2 GHz | slow_cold | -1.69 dB | every block | at most 0 dB |
| Start-up to 0.25 mV | slow_hot | 45.6 cycles | every block | at most 50 |
| Trimmed offset, 6 samples a corner | slow_cold | 2.94 mV | every block | at most 10 mV |
| DAC margin, same samples | slow_hot | 59.2 mV | every block | at least 0 |
| Calibration, busy to done | every corner | 13 cycles | every block | at most 40 |
| Bit errors of a 127-bit PRBS7 burst | every corner | 0 | every block | 0 |
| Mean supply power from done | tt | 7.40 mW | every block | at most 10 mW |
| Booster-loop phase margin | fast_cold | 77.3 deg | rgc schematic copy | at least 45 deg |
| Bias replica-loop phase margin | fast_cold | 78.3 deg | bias, core, reference, DAC | at least 45 deg |
| Comparator offset sigma, 20 samples | fast_cold | 0.77 mV | comparator | at most 2 mV |
| Model bandwidth error against the transistors | slow_cold | 2.15% | every block | at most 10% |
| Model eye with 10 mV of offset, 127-bit PRBS7 (stretch) | fast_cold | 72.3% | every block | at least 70% |
| Controller testbench failures, reset test unknown outputs | | 0 and 0 | | 0 |
| Routed controller violations (route, antenna, DRC) | | 0 | | 0 |
| Controller slack, slow and fast corners with 5% derate | | 0.350 and 0.112 ns | | at least 0 |

The drawn blocks alone (signoff/blocks.toml, nominal, each driven and loaded by the drawn core and its neighbours) give at worst 0.95 dB of post-amplifier peaking, 0 dB of buffer peaking, -0.65 mV of comparator offset, a largest DAC step of 3.99 mV at the output, 45.6 cycles of start-up and 78.3 deg of bias-loop phase margin, all met. The model rows compare the Verilog-A model, fitted at each corner, with the transistor chain in the same run, and the model eye counts the whole 10 mV of trimmed offset that the specification allows, at the polarity that closes it more. The controller's rows come from its own bench and its OpenROAD flow, described in doc/calibration_controller.rst. The planted faults are caught: in the core's schematic and layout, in the comparator's layout (a cross-coupled cap on the wrong drain, caught by LVS), in the post-amplifier's schematic and layout (the degeneration cap left out, caught by the bandwidth row) and in the controller.

Every block is drawn by its own Magic script in layout/, with the shared procedures of layout/draw.tcl, and each is clean in the kit's DRC and matches its schematic in LVS. The core (layout/core.tcl) measures 10,937 um2. The other blocks are signed off alone in signoff/blocks.toml. layout/floorplan.tcl places them in the order of the signal, and the front end's area is the floorplan's box, 231.5 by 230.5 um or 53,351 um2 (`make floorplan` at 86664b5). That misses the plan's 45,000 um2: the blocks' own boxes add up to 46,864 um2, of which the DAC, drawn with one guard ring per device, takes 8,743 um2 and the reference low-pass 13,419 um2. doc/core_layout.png and doc/floorplan.png show the core and the floorplan, and are written by `make layout_png` (layout/plot.py).

signoff/pending lists what no row holds, each item after three recorded attempts. The plan's budgets that are missed are the front end's area (53,351 against 45,000 um2), the bandwidth with every block extracted (842.1 and 870.5 MHz at slow_cold and slow_hot against 900), the redrawn core's bandwidth (against 950), the wiring on in, g1 and vrgc (47.0, 44.3 and 23.8 fF against 20 fF each) and the input pole pair (2.52 GHz against 3 GHz at slow_hot). The crossing of ss devices with bcs passives at 85 C is listed too, because no row can hold it.

![core layout](doc/core_layout.png)

![floorplan](doc/floorplan.png)

## Use

The project needs the `signoff` command, which is installed on the design machines. Only a last line of SIGNOFF PASS is signed off. A failing item that stands in signoff/pending makes the run end SIGNOFF OPEN, and the project's own rows there (keys with no colon) list what no row holds.

- Main job, the whole-circuit bench at typical: `make all && signoff sim signoff/florga.toml whole --corner tt`
- Tests, as .ci/run calls them: `make test`

CI on a clean clone of ba62160, run as `HOME=$(mktemp -d) CI=true /usr/bin/time -f '%e s wall, %U s user + %S s system CPU' bash .ci/run` on a machine with 8 cores (nproc), passed (exit 0), with core, blocks and florga all ending SIGNOFF PASS. It took 1,879 s (31 min 19 s) of wall time and 10,542 s of CPU time (10,472 s user, 70 s system), 175.7 CPU-minutes against a budget of 200. On a machine with 2 cores that is about 88 minutes, inside the 120 allowed. Its values are the same as those of the run of f75b9ca, which the figures above and the datasheet's tables give (1,826 s and 176.5 CPU-minutes). The run of 82d8599, with every block but the DAC extracted, took 119.8 CPU-minutes, and the run of 717a640, the first with the DAC extracted, 153.6. The runs were not timed bench by bench.

Outside CI:

- `make crossings` runs each block's shortest bench at the crossings beyond the four corners.
- `make records` runs the long records through the model (`record_eye`, `record_calibration`, `record_fault`).
- `make plots RUN=DIR` and `make datasheet_tables RUN=DIR RUN_ID=NAME` rewrite the datasheet's plots and tables from a sign-off run's build/signoff folder.
- `make layout` draws every block, `make floorplan` places them and prints the box and the lengths between blocks, `make layout_png` plots the core and the floorplan, and `make wiring` prints the wiring on the core's nets from its extracted netlist.

.ci/run installs the Debian packages that the build and tests need (make, tcl, g++, gnuplot-nox for the plot tests, and python3, python3-yaml and time for the OpenROAD flow's makefile), and rsync for the lock copy, and then calls `make test`. xschem, ngspice, Verilator, Icarus Verilog, OpenVAF, Magic, KLayout, OpenROAD-flow-scripts with its Yosys and OpenROAD, `signoff` and the IHP SG13G2 PDK come with the design machine's image and are checked for, not installed.
