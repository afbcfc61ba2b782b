* calibration from a settled operating point, mismatch sample

.include ../spice/florga.spice

.param vdd=1.2

* SUPPLY AND BIAS
Vsup vdd 0 {vdd}
Ibias 0 ibias 50u
Ribias ibias 0 1meg
Cibias ibias 0 0.5p

* CLOCK AND RESET
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clksrc clkin 50
Vrst rst 0 pwl(0 0 12n 0 12.1n {vdd})

* DARK PHOTODIODE AND LOAD
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

xdut in outp outn ibias clkin clk code5 code4 code3 code2 code1 code0 half cmp vdd 0 vdd 0 florga

* CONTROLLER WITH A SHORT SETTLE COUNT
abin [clk rst cmp] [dclk drst dcmp] bridge_in
.model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p
acal [dclk drst dcmp] [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dbusy ddone] null controller
.model controller d_cosim simulation="$ROOT/build/cosim/cal_settle2.so" delay=50p
about [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dbusy ddone] [code5 code4 code3 code2 code1 code0 half busy done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f

.control
save outp outn vdd busy done half code5 code4 code3 code2 code1 code0
tran 100p 500n
let vdiff = v(outp)-v(outn)
let last = length(time) - 1
let vmid = v(vdd)[last]/2

* a run in which done never rises stops here with an error
meas tran tbusy when v(busy)=$&vmid rise=1
meas tran tdone when v(done)=$&vmid rise=1
let done_ns = tdone*1e9
let cal_cycles = (tdone - tbusy)/20e-9
print done_ns
print cal_cycles

* CODE 0, CODE 32 AND THE END OF THE SEARCH
* Code 0 is read just before the first trial, code 32 just before its decision
* and the final code just before half rises.
let before_trial = tbusy - 3e-9
let before_decision = tbusy + 17e-9
let before_half = tdone - 3e-9

* The output follows the half step with a tail of about 40 ns, so the trimmed
* output is read 175 ns after done, where it is within about 0.005 mV of its
* final value. Two cycles after done it still read 0.05 mV short. A done later
* than 325 ns puts this read past the end of the run, which then fails.
let after_half = tdone + 175e-9
meas tran vd_code0 find vdiff at=$&before_trial
meas tran vd_code32 find vdiff at=$&before_decision
meas tran vd_search find vdiff at=$&before_half
meas tran vd_trim find vdiff at=$&after_half

* OFFSETS
* With half off, code 32 leaves one unit more on the outp side and code 0
* leaves 63 on the outn side, so code 0 to 32 spans 64 units.
let unit_mv = (vd_code32 - vd_code0)*1e3/64
let offset_untrim_mv = vd_code32*1e3 - unit_mv
let residual_search_mv = vd_search*1e3
let half_step_mv = (vd_trim - vd_search)*1e3
let residual_mv = vd_trim*1e3
let offset_trim_mv = abs(vd_trim)*1e3
let dac_half_range_mv = abs(unit_mv)*63
let dac_margin_mv = dac_half_range_mv - abs(offset_untrim_mv)
let code_final = 32*(v(code5)[last] gt vmid) + 16*(v(code4)[last] gt vmid) + 8*(v(code3)[last] gt vmid) + 4*(v(code2)[last] gt vmid) + 2*(v(code1)[last] gt vmid) + (v(code0)[last] gt vmid)
let half_final = v(half)[last] gt vmid
print unit_mv
print offset_untrim_mv
print residual_search_mv
print half_step_mv
print residual_mv
print offset_trim_mv
print dac_half_range_mv
print dac_margin_mv
print code_final
print half_final
.endc
.end
