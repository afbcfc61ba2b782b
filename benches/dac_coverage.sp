* dac_coverage: untrimmed output offset over the DAC's half range at both rates, dark, operating point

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
Vrate rate 0 dc 0

* DARK PHOTODIODE AND LOAD
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

* CODE
Vc5 c5 0 {vdd}
xdut in outp outn ibias clkin clk c5 0 0 0 0 0 0 cmp 0 rate vdd 0 florga

.control
set num_threads=1

* CODES 32 AND 0 AT EACH RATE
* One sweep, rate low first, so that only the first point needs a full
* operating point and each other starts from the last.
let supply = @vsup[dc]
let down = -supply
dc vc5 $&supply 0 $&down vrate 0 $&supply $&supply
let vout = v(outp) - v(outn)
let code32 = vector(2)
let code0 = vector(2)
let code32[0] = vout[0]
let code0[0] = vout[1]
let code32[1] = vout[2]
let code0[1] = vout[3]

* FIGURES
* The half step is off, so code 32 leaves the output one unit from balance.
let unit_mv = (code32[0] - code0[0])*1e3/64
let offset_untrim_mv = code32[0]*1e3 - unit_mv
let dac_half_range_mv = abs(unit_mv)*63
let offset_over_range = offset_untrim_mv/dac_half_range_mv
print unit_mv offset_untrim_mv dac_half_range_mv offset_over_range
let unit_2g5_mv = (code32[1] - code0[1])*1e3/64
let offset_untrim_2g5_mv = code32[1]*1e3 - unit_2g5_mv
let dac_half_range_2g5_mv = abs(unit_2g5_mv)*63
let offset_over_range_2g5 = offset_untrim_2g5_mv/dac_half_range_2g5_mv
print unit_2g5_mv offset_untrim_2g5_mv dac_half_range_2g5_mv offset_over_range_2g5
.endc
.end
