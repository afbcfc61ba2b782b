* whole front end from the supply ramp through calibration and a PRBS7 burst

.include ../spice/florga.spice
.include $ROOT/build/stim/whole_prbs7.spice

.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 pwl(0 0 100n {vdd})
Rsup vsup vdd 0.2
Ibias 0 ibias pwl(0 0 100n 50u)
Ribias ibias 0 1meg
Cibias ibias 0 0.5p

* CLOCK AND RESET
Vclk clksrc 0 pulse(0 {vdd} 150n 100p 100p 9.9n 20n)
Rclk clksrc clkin 50
Vrst rst 0 pwl(0 0 180n 0 180.1n {vdd})

* PHOTODIODE AND LOAD
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

xdut in outp outn ibias clkin clk code5 code4 code3 code2 code1 code0 half cmp vdd 0 vdd 0 florga

* CONTROLLER
abin [clk rst cmp] [dclk drst dcmp] bridge_in
.model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p
acal [dclk drst dcmp] [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dbusy ddone] null controller
.model controller d_cosim simulation="$ROOT/build/cosim/cal_settle50.so" delay=50p
about [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dbusy ddone] [code5 code4 code3 code2 code1 code0 half busy done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f


.control
save outp outn vdd vsup vsup#branch busy done xdut.vref
tran 100p 2.02u
let last = length(time) - 1
let vmid = v(vdd)[last]/2
meas tran tbusy when v(busy)=$&vmid rise=1
meas tran tdone when v(done)=$&vmid rise=1
let cal_cycles = (tdone - tbusy)/20e-9
print cal_cycles

* Power is averaged from done to the end of the run, so the supply ramp and
* the charging of the filters are left out.
let supply_power = -v(vsup)*i(vsup)
meas tran power_avg avg supply_power from=$&tdone to=2.02e-6
let power_from_ns = tdone*1e9
print power_from_ns
let power_mw = power_avg*1e3
print power_mw

* offset left after calibration in the dark
let eye = v(outp)-v(outn)
meas tran residual find eye at=1.49e-6
let residual_mv = residual*1e3
print residual_mv

* reference at the MSB decision against its settled dark level
let msb_decision = tbusy + 20e-9
meas tran vref_msb find v(xdut.vref) at=$&msb_decision
meas tran vref_final find v(xdut.vref) at=1.49e-6
let ref_error_mv = abs(vref_msb - vref_final)*1e3
print ref_error_mv
wrdata whole_eye.txt eye
.endc
.end
