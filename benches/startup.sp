* startup: reference low-pass settling from the supply ramp, whole front end in the dark

.include ../spice/florga.spice

.param vdd=1.2

* SUPPLY AND BIAS RAMP
Vsup vsup 0 pwl(0 0 100n {vdd})
Rsup vsup vdd 0.2
Ibias 0 ibias pwl(0 0 100n 50u)
Ribias ibias 0 1meg
Cibias ibias 0 0.5p

* CLOCK IDLE
Vclk clksrc 0 dc 0
Rclk clksrc clkin 50

* DARK PHOTODIODE AND LOAD
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

* DAC at mid code, its inputs rising with the supply. The controller holds
* cmpen and rate low while the reference settles.
xdut in outp outn ibias clkin clk vdd 0 0 0 0 0 0 cmp 0 0 vdd 0 florga

.option method=gear
.control
set num_threads=1
save xdut.vref
tran 0.5n 3u 0 1n

* The settling count is taken from this trace by scripts/settle_count.tcl.
wrdata startup_vref.txt v(xdut.vref)
.endc
.end
