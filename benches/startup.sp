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

* DAC at mid code, its inputs rising with the supply
xdut in outp outn ibias clkin clk vdd 0 0 0 0 0 cmp vdd 0 florga

.option method=gear
.control
save xdut.vref xdut.vrgc
tran 0.5n 3u 0 1n

* FINAL VALUE
* The last 200 ns give the final level; the drift over the last 500 ns shows
* that the reference has stopped moving.
meas tran vref_final avg v(xdut.vref) from=2.8u to=3u
meas tran vref_early avg v(xdut.vref) from=2.3u to=2.5u
let drift_mv = 1e3*abs(vref_final - vref_early)
let error = abs(v(xdut.vref) - vref_final)
meas tran t_settle when error=0.25e-3 cross=last
meas tran t_settle_tight when error=0.1e-3 cross=last

if t_settle > 100n and t_settle_tight >= t_settle and drift_mv < 0.05
  let settle_cycles = t_settle/20e-9
  let settle_cycles_tight = t_settle_tight/20e-9
  let vref_final_v = vref_final
  print settle_cycles settle_cycles_tight vref_final_v drift_mv
else
  echo startup: the reference did not settle within the run
  print drift_mv
end
.endc
.end
