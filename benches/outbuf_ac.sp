* outbuf_ac: output buffer gain, bandwidth and peaking, driven by the post-amplifiers and loaded by 200 fF and the comparator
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
* at the photodiode node.
Iin 0 in dc 0 ac 1e-6
Cpd in 0 0.4p
xcore in vrgc vref s2dp s2dn nbias pshift vdd 0 core
xreflp vrgc vref vdd 0 reflp
xdac vdd 0 0 0 0 0 0 s2dp s2dn pbias vdd 0 caldac

* POST-AMPLIFIERS AND BLOCK UNDER TEST
xpa1 s2dp s2dn pa1p pa1n nbias vdd 0 postamp
xpa2 pa1p pa1n pa2p pa2n nbias vdd 0 postamp
xob pa2p pa2n outp outn nbias vdd 0 outbuf

* OUTPUT LOAD AND COMPARATOR
* The comparator's inputs are crossed as in the front end, and its clock is
* held low through the kit buffer.
Cdiff outp outn 200f
Vclk clksrc 0 dc 0
Rclk clksrc clkin 50
xclk clk clkin vdd 0 sg13g2_buf_4
xcomp outn outp clk cmpraw vdd 0 comp
xcmpinv cmp cmpraw vdd 0 sg13g2_inv_1

.control
set num_threads=1
save pa2p pa2n outp outn
op
ac dec 100 1e6 2e10
let gain = db((v(outp) - v(outn)) / (v(pa2p) - v(pa2n)))

* A failed meas keeps its old value, so each starts from a mark.
let gain_100m = -1e30
let gain_max = -1e30
let bw_hz = -1
meas ac gain_100m find gain at=100e6
meas ac gain_max max gain from=100e6 to=2e10
let gain_3db = gain_100m - 3
meas ac bw_hz when gain=gain_3db fall=last

if gain_100m > -1e29 and gain_max > -1e29 and bw_hz > 100e6
  * 100 MHz lies in the range of the maximum, so only rounding can go below it
  let peaking_db = gain_max - gain_100m
  if peaking_db < 0
    let peaking_db = 0
  end
  let gain_100m_db = gain_100m
  let bw_mhz = bw_hz / 1e6
  print gain_100m_db bw_mhz peaking_db
else
  echo outbuf_ac: ac measurement failed
end
.endc
.end
