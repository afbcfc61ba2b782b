* supply_ripple: differential output per volt of ripple on vdd, whole front end in the dark, at both rates

.include ../spice/florga.spice

.param vdd=1.2

* SUPPLY WITH RIPPLE AND BIAS
Vsup vsup 0 dc {vdd} ac 1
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

* DARK PHOTODIODE AND LOAD
* The photocurrent source carries AC only in the second sweep of each rate,
* which shows that the chain amplifies.
Iin 0 in dc 0 ac 0
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

* DAC at mid code with the half step off, one unit from balance
xdut in outp outn ibias clkin clk vdd 0 0 0 0 0 0 cmp 0 rate vdd 0 florga

.control
set num_threads=1
save vdd outp outn xdut.vrgc xdut.vref
let good = vector(2)
let swept = vector(2)
let vrgc_dc = vector(2)
let vdd_dc = vector(2)
let worst_db = vector(2)
let worst_freq = vector(2)
let worst_vrgc = vector(2)
let worst_vref = vector(2)
let ripple_1m = vector(2)
let chain_zt = vector(2)
let state = 0

* rate low first, then rate high
while state < 2
  if state = 1
    alterparam rate=1
    reset
  end
  alter @vsup[acmag] = 1
  alter @iin[acmag] = 0
  op
  let vrgc_dc[state] = v(xdut.vrgc)
  let vdd_dc[state] = v(vdd)
  ac dec 100 1e6 2e9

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

  * A failed meas keeps the value it had, so it starts from a mark.
  let out_vdd_100m = 1e30
  meas ac out_vdd_100m find out_vdd at=100e6
  if state = 0
    wrdata supply_ripple.txt out_vdd vrgc_vdd vref_vdd
  else
    wrdata supply_ripple_2g5.txt out_vdd vrgc_vdd vref_vdd
  end
  if points > 300 and freq[0] < 1.001e6 and freq[points - 1] > 1.99e9 and out_vdd_100m < 1e29
    let swept[state] = 1
    let worst_db[state] = out_vdd[worst]
    let worst_freq[state] = freq[worst]
    let worst_vrgc[state] = vrgc_vdd[worst]
    let worst_vref[state] = vref_vdd[worst]
    let ripple_1m[state] = out_vdd[0]
  end

  * A dead or muted chain would pass on ripple alone, so the same front end
  * must also give 60 dBohm or more from the photodiode at 100 MHz.
  alter @vsup[acmag] = 0
  alter @iin[acmag] = 1
  ac lin 1 100e6 100e6
  let zt = real(db(v(outp) - v(outn)))
  let chain_zt[state] = zt
  if swept[state] = 1 and vrgc_dc[state] > 0.3 and vrgc_dc[state] < vdd_dc[state] and chain_zt[state] > 60
    let good[state] = 1
  else
    echo supply_ripple: no usable sweep or a dead chain at rate $&state
  end
  destroy all
  let state = state + 1
end

* FIGURES
* A dead stage or a missing sweep gives no figure, so the row fails.
if good[0] = 1
  let out_vdd_db = worst_db[0]
  let worst_mhz = worst_freq[0]/1e6
  let vrgc_vdd_db = worst_vrgc[0]
  let vref_vdd_db = worst_vref[0]
  let out_vdd_1m_db = ripple_1m[0]
  let chain_zt_dbohm = chain_zt[0]
  print out_vdd_db worst_mhz vrgc_vdd_db vref_vdd_db out_vdd_1m_db chain_zt_dbohm
end
if good[1] = 1
  let out_vdd_2g5_db = worst_db[1]
  let worst_2g5_mhz = worst_freq[1]/1e6
  let chain_zt_2g5_dbohm = chain_zt[1]
  print out_vdd_2g5_db worst_2g5_mhz chain_zt_2g5_dbohm
end
.endc
.end
