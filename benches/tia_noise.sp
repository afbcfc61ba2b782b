* tia_noise: input-referred noise of the whole chain from .noise, photodiode to loaded output, at both rates

.include ../spice/florga.spice

.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ibias 0 ibias 50u
Ribias ibias 0 1meg
Cibias ibias 0 0.5p

* CLOCK AND COMPARATOR STOPPED
Vclk clksrc 0 dc 0
Rclk clksrc clkin 50

* RATE
.param rate=0
Vrate rate 0 dc {rate*vdd}

* PHOTODIODE AND LOAD
Iin 0 in dc 0 ac 1
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

* DAC at mid code
xdut in outp outn ibias clkin clk vdd 0 0 0 0 0 0 cmp 0 rate vdd 0 florga

.control
set num_threads=1
let zt_2g5 = vector(2)
op

* MID-BAND TRANSIMPEDANCE
ac lin 1 100e6 100e6
let zt_mid = mag(v(outp) - v(outn))

* OUTPUT NOISE TO 800 MHZ
* The comparator's clock is stopped here, as while data is received; ngspice
* has no periodic noise analysis, so its sampling noise is not part of this
* figure. The last argument, above the point count, adds each device's
* integrated noise.
noise v(outp, outn) iin dec 40 1e6 800e6 1000
setplot noise2
let vn_out = onoise_total
if ac1.zt_mid > 0 and vn_out > 0
  let in_pa_rthz = 1e12*vn_out/(ac1.zt_mid*sqrt(800e6))
  let vn_out_uv = 1e6*vn_out
  print in_pa_rthz vn_out_uv
else
  echo tia_noise: noise or transimpedance measurement failed
end

* LARGEST CONTRIBUTORS
* The summary holds one integrated vector per device and per noise part, too
* many to rank here, so scripts/noise_share.tcl ranks them from this raw file
* after the run.
set filetype=ascii
write tia_noise_parts.raw

* DENSITY FOR THE DATASHEET
* The summary argument above leaves one row in the spectrum plot, so the
* density is taken from a second run without it.
noise v(outp, outn) iin dec 40 1e6 800e6
setplot noise3
let in_density = onoise_spectrum/ac1.zt_mid
wrdata tia_noise_density.txt in_density

* RATE HIGH, NOISE TO 1.6 GHZ
* Plot numbers restart unevenly after reset, so the transimpedance is kept in
* a constant vector and the noise read from the current plot.
alterparam rate=1
reset
op
ac lin 1 100e6 100e6
let zt_2g5[0] = mag(v(outp) - v(outn))
noise v(outp, outn) iin dec 40 1e6 1.6e9
let vn_2g5 = onoise_total
if zt_2g5[0] > 0 and vn_2g5 > 0
  let in_2g5_pa_rthz = 1e12*vn_2g5/(zt_2g5[0]*sqrt(1.6e9))
  let vn_out_2g5_uv = 1e6*vn_2g5
  print in_2g5_pa_rthz vn_out_2g5_uv
else
  echo tia_noise: noise or transimpedance measurement failed at rate high
end
.endc
.end
