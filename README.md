# Florga

Florga is the optical receiver front end of a 1.25 Gb/s fibre-link transceiver on IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, 0 to 85 C). It turns the current of a 0.25 pF photodiode into a differential voltage for a 200 fF load. A regulated-cascode input stage with cascaded local feedback drives a single-to-differential pair whose reference comes through an rppd and cap_cmim low-pass. Two degenerated post-amplifiers and an output buffer follow. At start-up a 6-bit PMOS steering DAC, a StrongARM comparator and a SystemVerilog successive-approximation controller, co-simulated through Verilator, cancel the offset of the chain.

```
 iin ──► rgc ──┬──────────► s2d ──► pa1 ──► pa2 ──► outbuf ──┬──► outp/outn, 200 fF
               └─► reflp ─►  ▲                               ▼
                             └── caldac ◄── cal_ctrl ◄────── comp
```

## Results

Schematic figures, every block on transistors, from `bash .ci/run` on a clean clone of commit 9cb5cf0 (2026-12-22) unless the row names another run. doc/corners.rst gives every row at every corner, and the run time of each bench. Everything not met yet is listed in signoff/pending.

| Figure | Worst corner | Value | Limit |
|---|---|---|---|
| Transimpedance at 100 MHz | fast_cold | 71.7 dBohm | at least 66 dBohm |
| Bandwidth, comparator clock held high | slow_cold | 774 MHz (open) | at least 800 MHz |
| Peaking | slow_hot | 0.06 dB | at most 1.5 dB |
| Input noise | fast_cold | 29.2 pA/rtHz (open) | at most 20 pA/rtHz |
| Input resistance at 100 MHz (stretch) | slow_cold | 47.6 ohm | at most 50 ohm |
| Booster-loop phase margin | fast_cold | 70.8 deg | at least 45 deg |
| Booster load saturation margin | slow_cold | -117 mV (open) | at least 100 mV |
| Start-up to 0.25 mV | slow_hot | 39.4 cycles | at most 50 |
| Comparator offset sigma, 20 samples | tt | 3.24 mV (open) | at most 2 mV |
| Trimmed offset, 6 samples a corner | tt | 11.3 mV, 2 of 24 over (open) | at most 10 mV |
| DAC margin, same samples | slow_hot | 84.9 mV | at least 0 |
| Calibration, busy to done | every corner | 13 cycles | at most 40 |
| Bit errors of a 127-bit PRBS7 burst | every corner | 0 | 0 |
| Mean supply power | tt | 6.57 mW | at most 10 mW |

The Verilog-A model, the logic bench, the controller's flow and the drawn core are not built yet. The comparator's offset bench gives no sign-off figure at any corner, because some samples give no decision time (see doc/corners.rst).

## Use

The project needs the `signoff` command, which is installed on the design machines. Only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending, the run ends SIGNOFF OPEN.

- Main job, the whole-circuit bench at typical: `make all && signoff sim signoff/florga.toml whole --corner tt`
- Tests, as .ci/run calls them: `make test`

On a machine with 8 cores CI took 10 min 9 s (the run of 9cb5cf0 above), most of it the four whole-circuit corners running side by side.

.ci/run installs the Debian packages that the build needs (make, tcl and g++), and rsync for the lock copy, and then calls `make test`. xschem, ngspice, Verilator, `signoff` and the IHP SG13G2 PDK come with the design machine's image and are not installed by it.
