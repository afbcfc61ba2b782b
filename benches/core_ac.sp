* core_ac: transimpedance of the core, photodiode model to the pair outputs loaded by reflp, pa1 and the DAC

.include ../build/netlist/bias.spice
.include ../build/netlist/reflp.spice
.include ../build/netlist/postamp.spice
.include ../build/netlist/caldac.spice
.include ../spice/core.spice

.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ibias 0 ibias 50u
Ribias ibias 0 1meg
Cibias ibias 0 0.5p
xbias ibias nbias pbias pshift vdd 0 bias

* PHOTODIODE
Iin 0 in dc 0 ac 1
Cdiode in 0 0.25p
Cpad in 0 150f

* CORE AND ITS LOADS
xdut in vrgc vref s2dp s2dn nbias pshift vdd 0 core
xlp vrgc vref vdd 0 reflp
xpa1 s2dp s2dn pa1p pa1n nbias vdd 0 postamp
xpa2 pa1p pa1n pa2p pa2n nbias vdd 0 postamp

* DAC at mid code with the half step off, its steering drains on the pair's loads
xdac vdd 0 0 0 0 0 0 s2dp s2dn pbias vdd 0 caldac

.control
set num_threads=1
save s2dp s2dn
op
ac dec 100 1e6 2e10
let zt = db(v(s2dp) - v(s2dn))
meas ac zt_100m find zt at=100e6
meas ac zt_max max zt
let zt_3db = zt_100m - 3
meas ac bw_hz when zt=zt_3db fall=last

* figures only when every measure succeeded
if zt_100m > 0 and zt_max >= zt_100m and bw_hz > 100e6
  let zt_100m_dbohm = zt_100m
  let bw_mhz = bw_hz/1e6
  let peaking_db = zt_max - zt_100m
  print zt_100m_dbohm bw_mhz peaking_db
else
  echo core_ac: ac measurement failed
end
.endc
.end
