* rgc operating point and saturation margins, inside the core
.include ../spice/core.spice
.param vdd=1.2

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ib vdd ibsrc 50u
Rib ibsrc ibias 1meg
Cib ibsrc 0 0.5p
xbias ibias nbias pbias pshift vdd 0 bias

* CORE AND THE REFERENCE LOW-PASS
Vmeas vdd vddr 0
xdut in vrgc vref s2dp s2dn nbias pshift vddr 0 core
Cpd in 0 0.4p
xlp vrgc vref vdd 0 reflp

* THRESHOLD REPLICAS
* Written from the rgc netlist by make, with the RD copy that turns its drop
* into the M1 current at the corner's own sheet resistance.
.include ../build/netlist/rgc_replicas.spice
Irep 0 rrep 1m

* The pair's tail, copied the same way from the s2d netlist.
.include ../build/netlist/s2d_replicas.spice

.control
op

let vd = v(vddr)
let vin = v(in)
let vg1 = v(xdut.xrgc.g1)
let vgb1 = v(xdut.xrgc.gb1)
let vgp = v(xdut.xrgc.gp)
let vout = v(vrgc)
let vpbf = v(xdut.xrgc.pbf)
let vpl1 = v(xdut.xrgc.pl1)
let vpdl = v(xdut.xrgc.pdl)
let vnb = v(nbias)
let rd = v(rrep)/1m

let vth_m1 = @n.xrep_m1.nsg13_lv_nmos[vth]
let vth_mb1 = @n.xrep_mb1.nsg13_lv_nmos[vth]
let vth_mb2 = @n.xrep_mb2.nsg13_lv_nmos[vth]
let vth_mnl = @n.xrep_mnl.nsg13_lv_nmos[vth]
let vth_ml1 = abs(@n.xrep_ml1.nsg13_lv_pmos[vth])
let vth_mls = abs(@n.xrep_mls.nsg13_lv_pmos[vth])
let vth_mp1 = abs(@n.xrep_mp1.nsg13_lv_pmos[vth])
let vth_tail = @n.xrep_tail.nsg13_lv_nmos[vth]
let vgs_tail = @n.xrep_tail.nsg13_lv_nmos[vgs]

* MARGINS
let margin_m1_mv = 1000*((vout - vin) - (vg1 - vin - vth_m1))
let margin_mb1_mv = 1000*(vg1 - (vgb1 - vth_mb1))
let margin_mb2_mv = 1000*((vgp - vin) - (vg1 - vin - vth_mb2))
let margin_mnl_mv = 1000*(vpdl - (vnb - vth_mnl))
let margin_ml1_mv = 1000*((vd - vg1) - (vd - vpl1 - vth_ml1))
let margin_mls_mv = 1000*((vd - vgb1) - (vd - vpbf - vth_mls))
let margin_mp1_mv = 1000*((vd - vin) - (vd - vgp - vth_mp1))
let vov_ml1_mv = 1000*(vd - vpl1 - vth_ml1)

* pair tail, Vds - (Vgs - Vth)
let vtail_v = v(xdut.xs2d.tail)
let vgs_tail_v = vgs_tail
let vov_tail_mv = 1000*(vgs_tail - vth_tail)
let tail_margin_mv = 1000*vtail_v - vov_tail_mv

* booster and level-shift loads
let booster_margin_mv = margin_ml1_mv
if margin_mls_mv < booster_margin_mv
  let booster_margin_mv = margin_mls_mv
end

let vin_v = vin
let vg1_v = vg1
let vgb1_v = vgb1
let vgp_v = vgp
let vrgc_v = vout
let i_m1_ua = 1e6*(vd - vout)/rd
let i_core_ma = 1000*i(Vmeas)

print booster_margin_mv vin_v i_m1_ua vg1_v vrgc_v i_core_ma
print vgb1_v vgp_v
print margin_m1_mv margin_mb1_mv margin_mb2_mv margin_mnl_mv margin_ml1_mv margin_mls_mv margin_mp1_mv vov_ml1_mv

* A copy whose gate name is missing from the netlist floats at 0 V and would
* show a large false margin, so the tail figures are left out, and the row
* fails, unless the gate sits within 0.1 V of the copy's threshold or above.
if vov_tail_mv > -100
  print tail_margin_mv vtail_v vgs_tail_v vov_tail_mv
else
  echo rgc_dc: tail copy gate is not on the tail gate node
end
.endc
.end
