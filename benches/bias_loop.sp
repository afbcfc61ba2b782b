* bias replica loop gain, Middlebrook double injection at the M8 gate
.param vdd=1.2
.include ../build/netlist/bias_break.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ib vdd ibsrc 50u
Rib ibsrc ibias 1meg
Cib ibsrc 0 0.5p

* DUT
xdut ibias nbias pbias pshift vdd 0 gbreak bias_break

* PBIAS LOADS
* the input stage and the DAC at mid code, as in the front end
xrgc in vrgc nbias pshift vdd 0 rgc
Cpd in 0 0.4p
xdac vdd 0 0 0 0 0 0 dacp dacn pbias vdd 0 caldac
Rdacp vdd dacp 700
Rdacn vdd dacn 700

* INJECTION
* The break sits between the OTA output inside the cell and the M8 gate.
Vinj xdut.otao gbreak dc 0 ac 1
Iinj 0 gbreak dc 0 ac 0

.control
set num_threads=1
save xdut.otao gbreak vinj#branch
op
ac dec 40 1e3 1e10
let tv = -v(xdut.otao)/v(gbreak)

alter Vinj ac = 0
alter Iinj ac = 1
ac dec 40 1e3 1e10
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
else
  echo bias_loop: no unity-gain crossing
end
.endc
.end
