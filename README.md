# Florga

Florga is the optical receiver front end of a 1.25 Gb/s fibre-link transceiver on IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, 0 to 85 C). It turns the current of a 0.25 pF photodiode into a differential voltage for a 200 fF load. A regulated-cascode input stage with cascaded local feedback drives a single-to-differential pair whose reference comes through an rppd and cap_cmim low-pass. Two degenerated post-amplifiers and an output buffer follow. At start-up a 6-bit PMOS steering DAC, a StrongARM comparator and a SystemVerilog successive-approximation controller, co-simulated through Verilator, cancel the offset of the chain.

```
 iin ──► rgc ──┬──────────► s2d ──► pa1 ──► pa2 ──► outbuf ──┬──► outp/outn, 200 fF
               └─► reflp ─►  ▲                               ▼
                             └── caldac ◄── cal_ctrl ◄────── comp
```

## Results

Schematic figures, at the typical corner unless the row names more. Each comes from the command named beside it. Everything not met yet is listed in signoff/pending.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Calibration cycles, busy to done | 13 | at most 40 | `signoff sim signoff/florga.toml whole --corner tt` |
| Bit errors of a 127-bit PRBS7 burst | 0 | 0 | same run |
| Smallest zero and one margins | 41.2 mV and 40.3 mV | | same run |
| Mean supply power | 6.57 mW | at most 10 mW | same run |
| Calibration cycles and bit errors at all four corners | 13 and 0 at each | at most 40, 0 | `bash .ci/run` on a clean clone, 2026-12-22 |
| Trimmed offset, 6 samples at each of 4 corners | 0.07 to 11.3 mV, 2 of 24 over | at most 10 mV | same CI run |
| DAC margin, same samples | 84.9 mV at least | at least 0 | same CI run |
| Booster-loop phase margin at all four corners | 70.4 deg at least (fast_cold) | at least 45 deg | same CI run |
| Booster-loop phase margin | 73.6 deg | at least 45 deg | `signoff sim signoff/florga.toml rgc_loop --corner tt` |
| Booster load saturation margin | 63 mV | at least 100 mV | `signoff sim signoff/florga.toml rgc_dc --corner tt` |
| Comparator offset sigma, 20 samples | 3.24 mV | at most 2 mV | `signoff sim signoff/florga.toml comp_offset --corner tt` |
| Chain gain after the input stage, bandwidth | 19.7 dB, 1228 MHz | | `signoff sim signoff/florga.toml chain_ac --corner tt` |

The transimpedance, bandwidth, noise and start-up benches are not written yet, nor are the Verilog-A model, the logic bench, the controller's flow and the drawn core.

## Use

The project needs the `signoff` command, which is installed on the design machines. Only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending, the run ends SIGNOFF OPEN.

- Main job, the whole-circuit bench at typical: `make all && signoff sim signoff/florga.toml whole --corner tt`
- Tests, as .ci/run calls them: `make test`

.ci/run installs the Debian packages that the build needs (make, tcl, g++, rsync) and then calls `make test`. xschem, ngspice, Verilator, `signoff` and the IHP SG13G2 PDK come with the design machine's image and are not installed by it.
