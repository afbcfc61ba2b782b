# Florga

Florga is a 1.25 Gb/s optical receiver front end on IHP SG13G2: a regulated-cascode input stage with cascaded local feedback, a single-to-differential pair with a low-pass reference, two degenerated post-amplifiers, an output buffer and an offset calibration loop (6-bit PMOS DAC, StrongARM comparator, SystemVerilog controller co-simulated through Verilator).

The project needs the `signoff` command. Only a last line of SIGNOFF PASS is signed off; the open items are listed in signoff/pending.

- Main job: `make all && signoff sim signoff/florga.toml whole --corner tt`
- Tests: `bash .ci/run`
