* supply_ripple: differential output per volt of ripple on vdd, whole front end in the dark

.include ../spice/florga.spice

.param vdd=1.2

* SUPPLY WITH RIPPLE AND BIAS
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vdd 0.2
Ibias 0 ibias 50u
Ribias ibias 0 1meg
Cibias ibias 0 0.5p

* CLOCK HELD LOW
Vclk clksrc 0 dc 0
Rclk clksrc clkin 50

* DARK PHOTODIODE AND LOAD
* The photocurrent source carries AC only in the second sweep, which shows
* that the chain amplifies.
Iin 0 in dc 0 ac 0
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

* DAC at mid code with the half step off, one unit from balance
xdut in outp outn ibias clkin clk vdd 0 0 0 0 0 0 cmp vdd 0 florga

.control
save vdd outp outn xdut.vrgc xdut.vref
op
let vrgc_op = v(xdut.vrgc)
let vdd_op = v(vdd)
ac dec 100 1e6 2e9
let vrgc_op = op1.vrgc_op
let vdd_op = op1.vdd_op

let out_vdd = db((v(outp) - v(outn))/v(vdd))
let vrgc_vdd = db(v(xdut.vrgc)/v(vdd))
let vref_vdd = db(v(xdut.vref)/v(vdd))
let freq = real(frequency)
let points = length(freq)

* worst point of the sweep
let worst = 0
let index = 1
while index < points
  if out_vdd[index] > out_vdd[worst]
    let worst = index
  end
  let index = index + 1
end

* A dead stage or a missing sweep gives no figure, so the row fails.
* A failed meas keeps the value it had, so it starts from a mark.
let out_vdd_100m_db = 1e30
meas ac out_vdd_100m_db find out_vdd at=100e6

* A dead or muted chain would pass on ripple alone, so the same front end
* must also give 60 dBohm or more from the photodiode at 100 MHz.
alter @vsup[acmag] = 0
alter @iin[acmag] = 1
ac lin 1 100e6 100e6
let zt = real(db(v(outp) - v(outn)))
setplot ac1
let chain_zt_dbohm = ac2.zt

if points > 300 and vrgc_op > 0.3 and vrgc_op < vdd_op and freq[0] < 1.001e6 and freq[points - 1] > 1.99e9 and out_vdd_100m_db < 1e29 and chain_zt_dbohm > 60
  let out_vdd_db = out_vdd[worst]
  let worst_mhz = freq[worst]/1e6
  let vrgc_vdd_db = vrgc_vdd[worst]
  let vref_vdd_db = vref_vdd[worst]
  let out_vdd_1m_db = out_vdd[0]
  print out_vdd_db worst_mhz vrgc_vdd_db vref_vdd_db out_vdd_1m_db chain_zt_dbohm
else
  echo supply_ripple: no usable sweep or a dead chain, $&points points, vrgc $&vrgc_op V
end
wrdata supply_ripple.txt out_vdd vrgc_vdd vref_vdd
.endc
.end
