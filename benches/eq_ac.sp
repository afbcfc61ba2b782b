* eq_ac: equaliser gain, lift, peaking and bandwidth at both rates, driven by the pair and loaded by pa1
.include ../spice/core.spice
.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ib vdd ibsrc 50u
Rib ibsrc ibias 1meg
Cib ibsrc 0 0.5p
xbias ibias nbias pbias pshift vdd 0 bias

* INPUT STAGE AND PAIR
* The core in the dark, its reference from the low-pass, driven by a current
* at the photodiode node, with the DAC at mid code.
Iin 0 in dc 0 ac 1e-6
Cpd in 0 0.4p
xcore in vrgc vref s2dp s2dn nbias pshift vdd 0 core
xreflp vrgc vref vdd 0 reflp
xdac vdd 0 0 0 0 0 0 s2dp s2dn pbias vdd 0 caldac

* BLOCK UNDER TEST
* Its supply passes through a zero-volt source that reads its current.
.param rate=0
Vrate rate 0 dc {rate*vdd}
Veq vdd vddeq 0
xeq s2dp s2dn eqp eqn rate nbias vddeq 0 eq

* LOADS
xpa1 eqp eqn pa1p pa1n nbias vdd 0 postamp
xpa2 pa1p pa1n pa2p pa2n nbias vdd 0 postamp
xob pa2p pa2n outp outn nbias vdd 0 outbuf
Cdiff outp outn 200f

.control
set num_threads=1
save s2dp s2dn eqp eqn veq#branch
let good = vector(2)
let gain_rate = vector(2)
let lift_rate = vector(2)
let peak_rate = vector(2)
let bw_rate = vector(2)
let in_cm = vector(2)
let out_cm = vector(2)
let current = vector(2)
let state = 0

* rate low first, then rate high
while state < 2
  if state = 1
    alterparam rate=1
    reset
  end
  op
  let in_cm[state] = (v(s2dp) + v(s2dn))/2
  let out_cm[state] = (v(eqp) + v(eqn))/2
  let current[state] = i(veq)
  ac dec 100 1e6 1e11
  let gain = db((v(eqp) - v(eqn)) / (v(s2dp) - v(s2dn)))

  * A failed meas keeps its old value, so each starts from a mark.
  let gain_100m = -1e30
  let gain_1g6 = -1e30
  let gain_max = -1e30
  let bw_hz = -1
  meas ac gain_100m find gain at=100e6
  meas ac gain_1g6 find gain at=1.6e9
  meas ac gain_max max gain from=100e6 to=1e11
  let gain_3db = gain_100m - 3
  meas ac bw_hz when gain=gain_3db fall=last

  if gain_100m > -1e29 and gain_1g6 > -1e29 and gain_max > -1e29 and bw_hz > 100e6
    let gain_rate[state] = gain_100m
    let lift_rate[state] = gain_1g6 - gain_100m
    let peak_rate[state] = gain_max - gain_100m
    let bw_rate[state] = bw_hz
    let good[state] = 1
  else
    echo eq_ac: ac measurement failed at rate $&state
  end
  destroy all
  let state = state + 1
end

* FIGURES
* The supply current is read from the operating point of each rate, and each
* rate prints only when its own measurements succeeded.
if good[0] = 1
  let gain_100m_db = gain_rate[0]
  let lift_1g6_db = lift_rate[0]
  let peaking_db = peak_rate[0]
  let bw_mhz = bw_rate[0]/1e6
  let in_cm_v = in_cm[0]
  let out_cm_v = out_cm[0]
  let supply_ma = current[0]*1e3
  print gain_100m_db lift_1g6_db peaking_db bw_mhz in_cm_v out_cm_v supply_ma
end
if good[1] = 1
  let gain_100m_2g5_db = gain_rate[1]
  let lift_1g6_2g5_db = lift_rate[1]
  let peaking_2g5_db = peak_rate[1]
  let bw_2g5_mhz = bw_rate[1]/1e6
  let supply_2g5_ma = current[1]*1e3
  print gain_100m_2g5_db lift_1g6_2g5_db peaking_2g5_db bw_2g5_mhz supply_2g5_ma
end
.endc
.end
