* offset_range: untrimmed output offset over the DAC's half range, dark, operating point

.include ../spice/florga.spice

.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ibias 0 ibias 50u
Ribias ibias 0 1meg
Cibias ibias 0 0.5p

* CLOCK HELD LOW
Vclk clksrc 0 dc 0
Rclk clksrc clkin 50

* DARK PHOTODIODE AND LOAD
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

* CODE
Vc5 c5 0 {vdd}
xdut in outp outn ibias clkin clk c5 0 0 0 0 0 0 cmp vdd 0 florga

.control
set num_threads=1
op
let vd32 = v(outp) - v(outn)
alter vc5 dc = 0
op
let vd0 = v(outp) - v(outn)
let unit_mv = (op1.vd32 - vd0)*1e3/64
let offset_untrim_mv = op1.vd32*1e3 - unit_mv
let dac_half_range_mv = abs(unit_mv)*63
let offset_over_range = offset_untrim_mv/dac_half_range_mv
print unit_mv offset_untrim_mv dac_half_range_mv offset_over_range
.endc
.end
