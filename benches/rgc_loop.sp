* rgc booster loop gain, Middlebrook double injection at the MB1 gate
.param vdd=1.2
.include ../build/netlist/rgc_break.spice
.include double_injection.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ib vdd ibsrc 50u
Rib ibsrc ibias 1meg
Cib ibsrc 0 0.5p
xbias ibias nbias pbias pshift vdd 0 bias

* DUT
xdut in vrgc nbias pshift vdd 0 gbreak rgc_break
Cpd in 0 0.4p

* NEXT STAGE
xlp vrgc vref vdd 0 reflp
xs2d vrgc vref s2dp s2dn nbias vdd 0 s2d

* INJECTION
* The break sits between the level-shifter node gb1 inside the cell and the MB1 gate.
Vinj xdut.gb1 gbreak dc 0 ac 1
Iinj 0 gbreak dc 0 ac 0

* PHOTOCURRENT FOR THE INPUT POLE PAIR
Iph 0 in dc 0 ac 0

.control
ac dec 40 1e6 1e11
let tv = -v(xdut.gb1)/v(gbreak)

alter Vinj ac = 0
alter Iinj ac = 1
ac dec 40 1e6 1e11
let t = loop_gain(ac1.tv, i(vinj))
let tmag = db(t)
let tph = 180/pi*cph(t)

meas ac ugf when tmag=0 fall=last
if ugf > 0
  let ugf_mhz = ugf/1e6
  meas ac phu find tph at=ugf
  let pm_deg = 180 + phu
  let t0_db = tmag[0]
  print pm_deg ugf_mhz t0_db
end

* INPUT POLE PAIR
* M1's drain current over the photocurrent leaves out the vrgc pole and acts as
* a second-order low-pass. Its phase lag reaches 90 degrees at the pair's
* natural frequency, where the gain over its 100 MHz value equals Q. Other
* poles add lag, so the frequency read is a little low and Q a little high.
alter Iinj ac = 0
alter Iph ac = 1
ac dec 100 1e7 3e10
let hm1 = -i(v.xdut.vm1drain)
let hm1_mag = mag(hm1)
let hm1_ph = 180/pi*cph(hm1)
meas ac h_mid find hm1_mag at=100e6
meas ac f_pair when hm1_ph=-90

* A pair split into two real poles reads a higher frequency and a lower Q
* while the stage gets slower, so its -3 dB bandwidth is printed beside them.
let hm1_db = db(hm1_mag)
meas ac h_mid_db find hm1_db at=100e6
let h_3db = h_mid_db - 3
meas ac f_3db when hm1_db=h_3db fall=last
if f_pair > 0 and f_3db > 0
  meas ac h_pair find hm1_mag at=f_pair
  let pole_pair_ghz = f_pair/1e9
  let pole_pair_q = h_pair/h_mid
  let m1_bw_ghz = f_3db/1e9
  let m1_share_pct = 100*h_mid
  print pole_pair_ghz pole_pair_q m1_bw_ghz m1_share_pct
else
  echo rgc_loop: input pole pair not found
end
.endc
.end
