* tia_ac: transimpedance, bandwidth, peaking and input resistance, photodiode to loaded output

.include ../spice/florga.spice
.include ../build/netlist/rd_replica.spice

.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ibias 0 ibias 50u
Ribias ibias 0 1meg
Cibias ibias 0 0.5p

* CLOCK HELD STILL
.param clock=0
Vclk clksrc 0 dc {clock*vdd}
Rclk clksrc clkin 50

* RD COPY
Irep 0 rdrep dc 1m ac 1

* PHOTODIODE AND LOAD
Iin 0 in dc 0 ac 1
Cdiode in 0 0.25p
Cpad in 0 150f
Cload outp outn 200f

* DAC at mid code with the half step off, one unit from balance
xdut in outp outn ibias clkin clk vdd 0 0 0 0 0 0 cmp vdd 0 florga

.control
save in outp outn xdut.vrgc rdrep
let zt_worst = 1e9
let bw_worst = 1e20
let peak_worst = -1e9
let rin_worst = 0
let share_worst = 1e9
let good = 0
let state = 0

* The comparator's input capacitance differs between reset and evaluation,
* so both clock levels are run and the worse figure of each is kept. With the
* clock high the operating point leaves the latch balanced (no .nodeset holds
* through gmin stepping), but its input pair conducts as in evaluation.
while state < 2
  if state = 1
    alterparam clock=1
    reset
  end
  op
  ac dec 100 1e6 2e10
  let zt = db(v(outp) - v(outn))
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
  if zt_100m > 0 and bw_hz > 100e6 and vrgc_mag > 0 and rd > 0
    * input impedance of the stage alone: the photodiode's admittance is taken out
    let wc = 2*pi*100e6*0.4e-12
    let den_re = 1 + wc*vin_im
    let den_im = -wc*vin_re
    let rin = sqrt((vin_re^2 + vin_im^2)/(den_re^2 + den_im^2))
    let share = 100*vrgc_mag/rd
    if zt_100m < zt_worst
      let zt_worst = zt_100m
    end
    if bw_hz < bw_worst
      let bw_worst = bw_hz
    end
    if zt_max - zt_100m > peak_worst
      let peak_worst = zt_max - zt_100m
    end
    if rin > rin_worst
      let rin_worst = rin
    end
    if share < share_worst
      let share_worst = share
    end
    let good = good + 1
    echo clock $&state: zt $&zt_100m dBohm, bw $&bw_hz Hz, rin $&rin ohm, RD share $&share %
  else
    echo tia_ac: ac measurement failed with the clock at level $&state
  end
  if state = 0
    wrdata tia_ac_zt.txt zt
  end
  destroy all
  let state = state + 1
end

* figures only when both clock levels gave a measurement
if good = 2
  let zt_100m_dbohm = zt_worst
  let bw_mhz = bw_worst/1e6
  let peaking_db = peak_worst
  let rin_100m_ohm = rin_worst
  let rd_share_pct = share_worst
  print zt_100m_dbohm bw_mhz peaking_db rin_100m_ohm rd_share_pct
end
.endc
.end
