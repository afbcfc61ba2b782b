* tia_ac: transimpedance, bandwidth, peaking and input resistance, photodiode to loaded output, at both rates

.include ../spice/florga.spice
.include ../build/netlist/rd_replica.spice

.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ibias 0 ibias 50u
Ribias ibias 0 1meg
Cibias ibias 0 0.5p

* CLOCK AND COMPARATOR STOPPED
* clkin and cmpen are held low, as while data is received.
Vclk clksrc 0 dc 0
Rclk clksrc clkin 50

* RATE
.param rate=0
Vrate rate 0 dc {rate*vdd}

* RD COPY
Irep 0 rdrep dc 1m ac 1

* PHOTODIODE AND LOAD
Iin 0 in dc 0 ac 1
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

* DAC at mid code with the half step off, one unit from balance
xdut in outp outn ibias clkin clk vdd 0 0 0 0 0 0 cmp 0 rate vdd 0 florga

.control
set num_threads=1
save in outp outn xdut.vrgc rdrep
let good = vector(2)
let zt_rate = vector(2)
let bw_rate = vector(2)
let peak_rate = vector(2)
let rin_low = 0
let share_low = 0
let state = 0

* rate low first, then rate high
while state < 2
  if state = 1
    alterparam rate=1
    reset
  end
  op
  ac dec 100 1e6 2e10
  let zt = db(v(outp) - v(outn))

  * A failed meas keeps its old value, so each starts from a mark.
  let zt_100m = -1e30
  let zt_max = -1e30
  let bw_hz = -1
  let vin_re = -1e30
  let vin_im = -1e30
  let vrgc_mag = -1
  let rd = -1
  meas ac zt_100m find zt at=100e6
  meas ac zt_max max zt
  let zt_3db = zt_100m - 3
  meas ac bw_hz when zt=zt_3db fall=last
  let in_re = real(v(in))
  let in_im = imag(v(in))
  let vrgc_abs = mag(v(xdut.vrgc))
  meas ac vin_re find in_re at=100e6
  meas ac vin_im find in_im at=100e6
  meas ac vrgc_mag find vrgc_abs at=100e6
  let rd_abs = mag(v(rdrep))
  meas ac rd find rd_abs at=100e6

  if zt_100m > 0 and zt_max > -1e29 and bw_hz > 100e6 and vin_re > -1e29 and vin_im > -1e29 and vrgc_mag > 0 and rd > 0
    let zt_rate[state] = zt_100m
    let bw_rate[state] = bw_hz
    let peak_rate[state] = zt_max - zt_100m
    if state = 0
      * input impedance of the stage alone: the photodiode's admittance is taken out
      let wc = 2*pi*100e6*0.4e-12
      let den_re = 1 + wc*vin_im
      let den_im = -wc*vin_re
      let rin_low = sqrt((vin_re^2 + vin_im^2)/(den_re^2 + den_im^2))
      let share_low = 100*vrgc_mag/rd
    end
    let good[state] = 1
    echo rate $&state: zt $&zt_100m dBohm, bw $&bw_hz Hz
  else
    echo tia_ac: ac measurement failed at rate $&state
  end
  if state = 0
    wrdata tia_ac_zt.txt zt
  else
    wrdata tia_ac_zt_2g5.txt zt
  end
  destroy all
  let state = state + 1
end

* FIGURES
* Each rate prints only when its own measurements succeeded.
if good[0] = 1
  let zt_100m_dbohm = zt_rate[0]
  let bw_mhz = bw_rate[0]/1e6
  let peaking_db = peak_rate[0]
  let rin_100m_ohm = rin_low
  let rd_share_pct = share_low
  print zt_100m_dbohm bw_mhz peaking_db rin_100m_ohm rd_share_pct
end
if good[1] = 1
  let zt_100m_2g5_dbohm = zt_rate[1]
  let bw_2g5_mhz = bw_rate[1]/1e6
  let peaking_2g5_db = peak_rate[1]
  print zt_100m_2g5_dbohm bw_2g5_mhz peaking_2g5_db
end
.endc
.end
