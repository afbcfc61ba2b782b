* rgc booster loop gain, Middlebrook double injection at the MB1 gate
.param vdd=1.2
.include ../build/netlist/rgc_break.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ib vdd ibsrc 50u
Rib ibsrc ibias 1meg
Cib ibsrc 0 0.5p
xbias ibias nbias pbias vdd 0 bias

* DUT
xdut in vrgc nbias pbias vdd 0 gbreak rgc_break
Cpd in 0 0.4p

* NEXT STAGE
xlp vrgc vref 0 reflp
xs2d vrgc vref s2dp s2dn nbias vdd 0 s2d

* INJECTION
* The break sits between the level-shifter node gb1 inside the cell and the MB1 gate.
Vinj xdut.gb1 gbreak dc 0 ac 1
Iinj 0 gbreak dc 0 ac 0

.control
ac dec 40 1e6 1e11
let tv = -v(xdut.gb1)/v(gbreak)

alter Vinj ac = 0
alter Iinj ac = 1
ac dec 40 1e6 1e11
let ti = i(vinj)/(1 + i(vinj))
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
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
.endc
.end
