# Florga

Florga is the optical receiver front end of a 1.25 Gb/s fibre-link transceiver on IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, 0 to 85 C). It turns the current of a 0.25 pF photodiode into a differential voltage for a 200 fF load. A regulated-cascode input stage with cascaded local feedback drives a single-to-differential pair whose reference comes through an rppd and cap_cmim low-pass. Two degenerated post-amplifiers and an output buffer follow. At start-up a 6-bit PMOS steering DAC, a StrongARM comparator and a SystemVerilog successive-approximation controller, co-simulated through Verilator, cancel the offset of the chain.

```
 iin ──► rgc ──┬──────────► s2d ──► pa1 ──► pa2 ──► outbuf ──┬──► outp/outn, 200 fF
               └─► reflp ─►  ▲                               ▼
                             └── caldac ◄── cal_ctrl ◄────── comp
```

## Results

doc/datasheet.rst is the datasheet, with every row at every corner, the pins and the controller's ports, the main curves, and what was not run. The figures below come from `bash .ci/run` on a clean clone of commit bada1ee (2026-12-23), which ended SIGNOFF PASS for both configurations, with the core (input stage and pair) simulated as its extracted layout and every other block as its schematic. Its analog figures are identical to those of the earlier clean-clone run of 43a64dd, whose schematic run (`signoff sim signoff/florga.toml tia_ac tia_noise rgc_dc startup calib_mm whole --schematic`) gives the schematic column. The circuits have not changed since. doc/corners.rst gives the run time of each bench, doc/crossings.rst the crossings beyond the four corners, and doc/records.rst the long runs through the model. signoff/pending lists what no row holds: two budgets of the plan and one crossing.

| Figure | Worst corner | Extracted core | Schematic | Limit |
|---|---|---|---|---|
| Transimpedance at 100 MHz | fast_cold | 71.9 dBohm | 72.0 dBohm | at least 66 dBohm |
| Transimpedance, ff and bcs at 1.14 V and 85 C | that crossing | 67.7 dBohm | 67.7 dBohm | at least 66 dBohm |
| Bandwidth, worse clock level | slow_cold | 886 MHz | 1062 MHz | at least 800 MHz |
| Peaking | slow_cold | 0.08 dB | 0.07 dB (slow_hot) | at most 1.5 dB |
| Peaking of the core alone (core_ac) | slow_cold | 0.033 dB | | at most 1.5 dB |
| Input noise (.noise estimate) | fast_cold | 12.6 pA/rtHz | 12.7 pA/rtHz | at most 20 pA/rtHz |
| Input resistance at 100 MHz (stretch) | slow_hot | 31.1 ohm | 28.9 ohm | at most 50 ohm |
| Booster load saturation margin | slow_cold | 143.7 mV | 143.7 mV | at least 100 mV |
| Start-up to 0.25 mV | slow_hot | 43.2 cycles | 42.9 cycles | at most 50 |
| Trimmed offset, 6 samples a corner | slow_cold | 3.14 mV | 2.35 mV (fast_cold) | at most 10 mV |
| DAC margin, same samples | slow_hot | 58.5 mV | 46.7 mV | at least 0 |
| Calibration, busy to done | every corner | 13 cycles | 13 cycles | at most 40 |
| Bit errors of a 127-bit PRBS7 burst | every corner | 0 | 0 | 0 |
| Mean supply power from done | tt | 6.99 mW | 6.99 mW | at most 10 mW |
| Booster-loop phase margin | tt | | 77.5 deg | at least 45 deg |
| Bias replica-loop phase margin | fast_cold | | 83.1 deg | at least 45 deg |
| Comparator offset sigma, 20 samples | slow_hot | | 1.19 mV | at most 2 mV |
| Model bandwidth error against the transistors | slow_cold | 2.88% | | at most 10% |
| Model eye opening, 127-bit PRBS7 (stretch) | fast_cold | 90.2% | | at least 70% |
| Controller testbench failures, reset test unknown outputs | | 0 and 0 | | 0 |
| Routed controller violations (route, antenna, DRC) | | 0 | | 0 |
| Controller slack, slow and fast corners with 5% derate | | 0.350 and 0.112 ns | | at least 0 |

The booster loop is broken inside a copy of the rgc schematic and the comparator is not drawn, so those rows have schematic figures only. The model rows compare the Verilog-A model, fitted at each corner, with the transistor chain on the extracted core in the same run. The controller's rows come from its own bench and its OpenROAD flow, described in doc/calibration_controller.rst. Three planted faults (a level shifter left out, a degeneration capacitor left out, the comparator read one edge early) and one in the core's layout (a MIM tab without its via) are each caught.

The core is drawn by layout/core.tcl and measures 24,488 um2 (its bounding box). It is clean in the kit's DRC and matches its schematic in LVS. doc/core_layout.png shows it, and is written by `make layout_png` (layout/plot.py).

![core layout](doc/core_layout.png)

## Use

The project needs the `signoff` command, which is installed on the design machines. Only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending, the run ends SIGNOFF OPEN.

- Main job, the whole-circuit bench at typical: `make all && signoff sim signoff/florga.toml whole --corner tt`
- Tests, as .ci/run calls them: `make test`

On a machine with 8 cores CI took 25 min 59 s (the run of bada1ee above), most of it the four whole-circuit corners running side by side, each about 12 minutes on the extracted core. Since then whole and calib_mm take a 100 ps step. The CPU time of one run of each bench at tt, multiplied by its runs per CI, adds up to about 51 CPU-minutes against a budget of 200 (Figures at the corners, Run time, on the decks of 9276e09). The CPU time of a whole clean-clone CI run has not been measured since.

Outside CI:

- `make crossings` runs each block's shortest bench at the crossings beyond the four corners.
- `make records` runs the long records through the model (`record_eye`, `record_calibration`, `record_fault`).
- `make plots RUN=DIR` and `make datasheet_tables RUN=DIR RUN_ID=NAME` rewrite the datasheet's plots and tables from a sign-off run's build/signoff folder.
- `make layout` draws the core, and `make layout_png` plots it.

.ci/run installs the Debian packages that the build and tests need (make, tcl, g++, gnuplot-nox for the plot tests, and python3, python3-yaml and time for the OpenROAD flow's makefile), and rsync for the lock copy, and then calls `make test`. xschem, ngspice, Verilator, Icarus Verilog, OpenVAF, Magic, KLayout, OpenROAD-flow-scripts with its Yosys and OpenROAD, `signoff` and the IHP SG13G2 PDK come with the design machine's image and are checked for, not installed.
