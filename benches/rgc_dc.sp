* rgc operating point and saturation margins
.param vdd=1.2

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Ib vdd ibsrc 50u
Rib ibsrc ibias 1meg
Cib ibsrc 0 0.5p
xbias ibias nbias pbias vdd 0 bias

* DUT
Vmeas vdd vddr 0
xdut in vrgc nbias pbias vddr 0 rgc
Cpd in 0 0.4p

* NEXT STAGE
xlp vrgc vref 0 reflp
xs2d vrgc vref s2dp s2dn nbias vdd 0 s2d

* THRESHOLD REPLICAS
xrepm1 xdut.in xdut.g1 xdut.in 0 sg13_lv_nmos w=24u l=0.25u ng=12
xrepmb1 0 xdut.gb1 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xrepmb2 xdut.in xdut.g1 xdut.in 0 sg13_lv_nmos w=2u l=0.25u ng=1
xrepml1 vddr pbias vddr vddr sg13_lv_pmos w=16u l=0.5u ng=4
xrepml2 vddr pbias vddr vddr sg13_lv_pmos w=4u l=0.5u ng=2
xrepmp1 vddr xdut.gp vddr vddr sg13_lv_pmos w=1u l=0.5u ng=1

* RESISTOR REPLICA
* RD is read at the corner's own sheet resistance to turn its drop into the M1 current.
Irep 0 rrep 1m
xreprd rrep 0 0 rppd w=5e-6 l=10e-6

.control
op

let vd = v(vddr)
let vin = v(in)
let vg1 = v(xdut.g1)
let vgb1 = v(xdut.gb1)
let vgp = v(xdut.gp)
let vout = v(vrgc)
let vpb = v(pbias)
let rd = v(rrep)/1m

let vth_m1 = @n.xrepm1.nsg13_lv_nmos[vth]
let vth_mb1 = @n.xrepmb1.nsg13_lv_nmos[vth]
let vth_mb2 = @n.xrepmb2.nsg13_lv_nmos[vth]
let vth_ml1 = abs(@n.xrepml1.nsg13_lv_pmos[vth])
let vth_ml2 = abs(@n.xrepml2.nsg13_lv_pmos[vth])
let vth_mp1 = abs(@n.xrepmp1.nsg13_lv_pmos[vth])

* MARGINS
let margin_m1_mv = 1000*((vout - vin) - (vg1 - vin - vth_m1))
let margin_mb1_mv = 1000*(vg1 - (vgb1 - vth_mb1))
let margin_mb2_mv = 1000*((vgp - vin) - (vg1 - vin - vth_mb2))
let margin_ml1_mv = 1000*((vd - vg1) - (vd - vpb - vth_ml1))
let margin_ml2_mv = 1000*((vd - vgp) - (vd - vpb - vth_ml2))
let margin_mls_mv = 1000*((vd - vgb1) - (vd - vpb - vth_ml2))
let margin_mp1_mv = 1000*((vd - vin) - (vd - vgp - vth_mp1))
let booster_margin_mv = margin_ml1_mv
if margin_ml2_mv < booster_margin_mv
  let booster_margin_mv = margin_ml2_mv
end

let vin_v = vin
let vg1_v = vg1
let vgb1_v = vgb1
let vgp_v = vgp
let vrgc_v = vout
let i_m1_ua = 1e6*(vd - vout)/rd
let i_rgc_ma = 1000*i(Vmeas)

print booster_margin_mv vin_v i_m1_ua vg1_v vrgc_v i_rgc_ma
print vgb1_v vgp_v
print margin_m1_mv margin_mb1_mv margin_mb2_mv margin_ml1_mv margin_ml2_mv margin_mls_mv margin_mp1_mv
.endc
.end
