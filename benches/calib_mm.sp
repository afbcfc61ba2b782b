* calibration of both modes from a settled operating point, mismatch sample

.include ../spice/florga.spice

.param vdd=1.2

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Ibias 0 ibias 50u
Ribias ibias 0 1meg
Cibias ibias 0 0.5p

* CLOCK, RESET AND THE HOST'S RATE
* The host asks for 2.5 Gb/s until two cycles after done, so the rate-high
* code stays on the DAC, and then for 1.25 Gb/s.
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clksrc clkin 50
Vrst rst 0 pwl(0 0 12n 0 12.1n {vdd})
Vrate hostrate 0 pwl(0 {vdd} 648n {vdd} 648.1n 0)

* DARK PHOTODIODE AND LOAD
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

xdut in outp outn ibias clkin clk code5 code4 code3 code2 code1 code0 half cmp cmpen rate vdd 0 florga

* CONTROLLER WITH A SHORT SETTLE COUNT
abin [clk rst cmp hostrate] [dclk drst dcmp drate] bridge_in
.model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p
acal [dclk drst dcmp drate] [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dbusy ddone drateq dcmpen] null controller
.model controller d_cosim simulation="$ROOT/build/cosim/cal_settle2.so" delay=50p
about [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dbusy ddone drateq dcmpen] [code5 code4 code3 code2 code1 code0 half busy done rate cmpen] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f

.control
save outp outn vdd busy done half rate code5 code4 code3 code2 code1 code0

* A largest step of 1 ns between clock edges gave the figures of the 100 ps
* step to five digits at tt in two thirds of the time.
tran 100p 705n 0 1n
let vdiff = v(outp)-v(outn)
let last = length(time) - 1
let vmid = v(vdd)[last]/2

* a run in which done never rises stops here with an error
meas tran tbusy when v(busy)=$&vmid rise=1
meas tran tsecond when v(rate)=$&vmid rise=1
meas tran tdone when v(done)=$&vmid rise=1
meas tran tlow when v(rate)=$&vmid fall=1 td=$&tdone
let done_ns = tdone*1e9
let cal_cycles = (tdone - tbusy)/20e-9
print done_ns
print cal_cycles

* READ POINTS
* Rate low: code 0 just before the first trial and code 32 just before its
* decision. Rate high: code 32 just before its decision and the second trial
* code (16 or 48) just before its own. The second search's first trial comes
* two cycles after eq_rate rises. Each trimmed value is read two cycles after
* the code that holds it reaches the DAC: at done for rate high, and when
* eq_rate falls for rate low.
let before_trial = tbusy - 3e-9
let before_decision = tbusy + 17e-9
let second_msb = tsecond + 60e-9 - 3e-9
let second_bit4 = tsecond + 100e-9 - 3e-9
let before_half = tdone - 3e-9
let after_half_2g5 = tdone + 37e-9
let after_rate_low = tlow + 37e-9
meas tran vd_code0 find vdiff at=$&before_trial
meas tran vd_code32 find vdiff at=$&before_decision
meas tran vd_code32_2g5 find vdiff at=$&second_msb
meas tran vd_bit4_2g5 find vdiff at=$&second_bit4
meas tran vd_search_2g5 find vdiff at=$&before_half
meas tran vd_trim_2g5 find vdiff at=$&after_half_2g5
meas tran vd_trim find vdiff at=$&after_rate_low

* CODES
* the second trial code, and the final codes of each rate
let code_bit4 = 0
let code_final_2g5 = 0
let code_final = 0
let bit = 5
while bit ge 0
  meas tran level_bit4 find v(code$&bit) at=$&second_bit4
  meas tran level_2g5 find v(code$&bit) at=$&after_half_2g5
  let code_bit4 = 2*code_bit4 + (level_bit4 gt vmid)
  let code_final_2g5 = 2*code_final_2g5 + (level_2g5 gt vmid)
  let code_final = 2*code_final + (v(code$&bit)[last] gt vmid)
  let bit = bit - 1
end
let half_final = v(half)[last] gt vmid

* OFFSETS
* With half off, code 32 leaves one unit more on the outp side and code 0
* leaves 63 on the outn side, so code 0 to 32 spans 64 units, and a second
* trial code of 16 or 48 lies 32 units from code 32.
let unit_mv = (vd_code32 - vd_code0)*1e3/64
let offset_untrim_mv = vd_code32*1e3 - unit_mv
let residual_mv = vd_trim*1e3
let offset_trim_mv = abs(vd_trim)*1e3
let dac_half_range_mv = abs(unit_mv)*63
let dac_margin_mv = dac_half_range_mv - abs(offset_untrim_mv)

let unit_2g5_mv = (vd_bit4_2g5 - vd_code32_2g5)*1e3/(2*(code_bit4 - 32))
let offset_untrim_2g5_mv = vd_code32_2g5*1e3 - unit_2g5_mv
let residual_search_2g5_mv = vd_search_2g5*1e3
let half_step_2g5_mv = (vd_trim_2g5 - vd_search_2g5)*1e3
let residual_2g5_mv = vd_trim_2g5*1e3
let offset_trim_2g5_mv = abs(vd_trim_2g5)*1e3
let dac_half_range_2g5_mv = abs(unit_2g5_mv)*63
let dac_margin_2g5_mv = dac_half_range_2g5_mv - abs(offset_untrim_2g5_mv)

print unit_mv offset_untrim_mv residual_mv offset_trim_mv dac_half_range_mv dac_margin_mv code_final
print unit_2g5_mv offset_untrim_2g5_mv residual_search_2g5_mv half_step_2g5_mv residual_2g5_mv
print offset_trim_2g5_mv dac_half_range_2g5_mv dac_margin_2g5_mv code_bit4 code_final_2g5 half_final
.endc
.end
