# Florga

Florga is the optical receiver front end of a 1.25 Gb/s fibre-link transceiver on IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, 0 to 85 C). It turns the current of a 0.25 pF photodiode into a differential voltage for a 200 fF load. A regulated-cascode input stage with cascaded local feedback drives a single-to-differential pair whose reference comes through an rppd and cap_cmim low-pass. Two degenerated post-amplifiers and an output buffer follow. At start-up a 6-bit PMOS steering DAC, a StrongARM comparator and a SystemVerilog successive-approximation controller, co-simulated through Verilator, cancel the offset of the chain.

```
 iin ──► rgc ──┬──────────► s2d ──► pa1 ──► pa2 ──► outbuf ──┬──► outp/outn, 200 fF
               └─► reflp ─►  ▲                               ▼
                             └── caldac ◄── cal_ctrl ◄────── comp
```

## Results

doc/datasheet.rst is the datasheet, with every row at every corner, the pins and the controller's ports, the main curves, and what was not run. The figures below come from `bash .ci/run` on a clean clone of commit 505e319 (2026-12-23), which ended SIGNOFF PASS for both configurations. The clean-clone run of 0cb1b4e below gave the same value for every row. In every analog row the core (input stage and pair) is simulated as its extracted layout, and every other block as its schematic with estimated wire loads. The schematic figures of the earlier design were not run again. doc/corners.rst gives more figures of the same run and the run time of each bench, doc/design_notes.rst the design failures and the trials behind the figures, and doc/records.rst the long runs through the model.

| Figure | Worst corner | Value | Blocks extracted | Limit |
|---|---|---|---|---|
| Transimpedance at 100 MHz | fast_cold | 76.4 dBohm | core | at least 66 dBohm |
| Transimpedance, ff and bcs at 1.14 V and 85 C | that crossing | 71.8 dBohm | core | at least 66 dBohm |
| Bandwidth, worse clock level | slow_cold | 886.5 MHz | core | at least 800 MHz |
| Peaking | slow_hot | 0.14 dB | core | at most 1.5 dB |
| Peaking of the core alone (core_ac) | slow_cold | 0.023 dB | core | at most 1.5 dB |
| Input noise (.noise estimate) | fast_cold | 12.0 pA/rtHz | core | at most 20 pA/rtHz |
| Input resistance at 100 MHz (stretch) | slow_hot | 29.9 ohm | core | at most 50 ohm |
| Booster load saturation margin | slow_cold | 156 mV | core | at least 100 mV |
| Pair tail saturation margin | slow_cold | 110 mV | core | at least 100 mV |
| Supply ripple to differential output, 1 MHz to 2 GHz | slow_cold | -0.40 dB | core | at most 0 dB |
| Start-up to 0.25 mV | slow_hot | 45.5 cycles | core | at most 50 |
| Trimmed offset, 6 samples a corner | fast_cold | 3.84 mV | core | at most 10 mV |
| DAC margin, same samples | slow_hot | 73.7 mV | core | at least 0 |
| Calibration, busy to done | every corner | 13 cycles | core | at most 40 |
| Bit errors of a 127-bit PRBS7 burst | every corner | 0 | core | 0 |
| Mean supply power from done | tt | 7.35 mW | core | at most 10 mW |
| Booster-loop phase margin | fast_cold | 77.3 deg | none | at least 45 deg |
| Bias replica-loop phase margin | fast_cold | 82.5 deg | none | at least 45 deg |
| Comparator offset sigma, 20 samples | slow_hot | 1.19 mV | none | at most 2 mV |
| Model bandwidth error against the transistors | slow_hot | 0.81% | core | at most 10% |
| Model eye with 10 mV of offset, 127-bit PRBS7 (stretch) | fast_cold | 75.1% | core | at least 70% |
| Controller testbench failures, reset test unknown outputs | | 0 and 0 | | 0 |
| Routed controller violations (route, antenna, DRC) | | 0 | | 0 |
| Controller slack, slow and fast corners with 5% derate | | 0.350 and 0.112 ns | | at least 0 |

The booster loop is broken inside a copy of the rgc schematic and the comparator and bias cell are not drawn, so those rows have no extracted block. The model rows compare the Verilog-A model, fitted at each corner, with the transistor chain on the extracted core in the same run, and the model eye counts the whole 10 mV of trimmed offset that the specification allows, at the polarity that closes it more. The controller's rows come from its own bench and its OpenROAD flow, described in doc/calibration_controller.rst. Three planted faults (a level shifter left out, a degeneration capacitor left out, the comparator read one edge early) and one in the core's layout (a MIM tab without its via) are each caught.

Every block is drawn by its own Magic script in layout/, with the shared procedures of layout/draw.tcl, and each is clean in the kit's DRC and matches its schematic in LVS. The core (layout/core.tcl) measures 10,937 um2. The other blocks are signed off alone in signoff/blocks.toml. layout/floorplan.tcl places them in the order of the signal, and the front end's area is the floorplan's box, 349.1 by 186.6 um or 65,128 um2 (`make floorplan`). That misses the plan's 45,000 um2, because the DAC is drawn with one guard ring per device (11,110 um2). doc/core_layout.png and doc/floorplan.png show the core and the floorplan, and are written by `make layout_png` (layout/plot.py).

signoff/pending lists what no row holds. Besides the leaf blocks that are not drawn yet, there are three budgets of the plan, each missed after three recorded attempts: the redrawn core's bandwidth at the slow corners (886.5 and 909.6 MHz against 950), the wiring on in, g1 and vrgc (47.0, 44.3 and 23.8 fF against 20 fF each) and the input pole pair (2.52 GHz against 3 GHz at slow_hot). The crossing of ss devices with bcs passives at 85 C is listed too, because no row can hold it.

![core layout](doc/core_layout.png)

![floorplan](doc/floorplan.png)

## Use

The project needs the `signoff` command, which is installed on the design machines. Only a last line of SIGNOFF PASS is signed off. A failing item that stands in signoff/pending makes the run end SIGNOFF OPEN, and the project's own rows there (keys with no colon) list what no row holds.

- Main job, the whole-circuit bench at typical: `make all && signoff sim signoff/florga.toml whole --corner tt`
- Tests, as .ci/run calls them: `make test`

CI on a clean clone of 0cb1b4e, run as `HOME=$(mktemp -d) CI=true /usr/bin/time -f '%e s wall, %U s user + %S s system CPU' bash .ci/run` on a machine with 8 cores (nproc), took 421 s (7 min 1 s) of wall time and 2,644 s of CPU time (2,604 s user, 40 s system), 44.1 CPU-minutes against a budget of 200. On a machine with 2 cores the same CPU time comes to about 22 minutes of wall time, inside the 120 minutes allowed. The earlier clean-clone run of 505e319 took 7 min 10 s and 45.0 CPU-minutes. The benches' CPU time in one CI run, measured bench by bench at tt, is 20 CPU-minutes for comp_offset (80 runs), 15 for calib_mm (24 runs), 10 for whole (4 runs) and under 2 for each other bench (doc/corners.rst, Run time). whole and calib_mm take a 100 ps step, which gave the same judged figures as 10 ps at tt. calib_mm still runs to 0.5 us, not to a few cycles after done, because its output settles after the half step with a tail of about 40 ns, and a read two cycles after done was 0.05 mV short.

Outside CI:

- `make crossings` runs each block's shortest bench at the crossings beyond the four corners.
- `make records` runs the long records through the model (`record_eye`, `record_calibration`, `record_fault`).
- `make plots RUN=DIR` and `make datasheet_tables RUN=DIR RUN_ID=NAME` rewrite the datasheet's plots and tables from a sign-off run's build/signoff folder.
- `make layout` draws every block, `make floorplan` places them and prints the box and the lengths between blocks, `make layout_png` plots the core and the floorplan, and `make wiring` prints the wiring on the core's nets from its extracted netlist.

.ci/run installs the Debian packages that the build and tests need (make, tcl, g++, gnuplot-nox for the plot tests, and python3, python3-yaml and time for the OpenROAD flow's makefile), and rsync for the lock copy, and then calls `make test`. xschem, ngspice, Verilator, Icarus Verilog, OpenVAF, Magic, KLayout, OpenROAD-flow-scripts with its Yosys and OpenROAD, `signoff` and the IHP SG13G2 PDK come with the design machine's image and are checked for, not installed.
