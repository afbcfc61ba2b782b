* caldac step, range, mid codes and common mode
.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Vidac vdd vdddac 0
Ib vdd ibsrc 50u
Rib ibsrc ibias 1meg
Cib ibsrc 0 0.5p
xbias ibias nbias pbias vdd 0 bias

* CODE AND HALF THROUGH THE KIT BUFFERS
Vsel5 sel5 0 0
Vsel4 sel4 0 0
Vsel3 sel3 0 0
Vsel2 sel2 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vselh selh 0 0
xbuf5 code5 sel5 vdd 0 sg13g2_buf_2
xbuf4 code4 sel4 vdd 0 sg13g2_buf_2
xbuf3 code3 sel3 vdd 0 sg13g2_buf_2
xbuf2 code2 sel2 vdd 0 sg13g2_buf_2
xbuf1 code1 sel1 vdd 0 sg13g2_buf_2
xbuf0 code0 sel0 vdd 0 sg13g2_buf_2
xbufh half selh vdd 0 sg13g2_buf_2

* PAIR AND ITS NEXT STAGE
* Both inputs sit at the rgc output level, so the pair adds no difference.
Vin src 0 0.84
Rinp src inp 500
Rinr src inr 500
xs2d inp inr outp outn nbias vdd 0 s2d
xpa1 outp outn pa1p pa1n nbias vdd 0 postamp

xdut code5 code4 code3 code2 code1 code0 half outp outn pbias vdddac 0 caldac

.control
set num_threads=1
save all

* LOGIC HIGH
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
destroy all

* CODE SWEEP, HALF LOW
let codes = vector(64)
let vdiff = vector(64)
let vcm = vector(64)
let idac = vector(64)
let vhalf = vector(2)
let k = 0
while k < 64
  let c = k
  let b = 5
  while b >= 0
    let weight = 2 ^ b
    if c >= weight
      alter vsel$&b dc = $vhigh
      let c = c - weight
    else
      alter vsel$&b dc = 0
    end
    let b = b - 1
  end
  op
  let vdiff[k] = v(outp) - v(outn)
  let vcm[k] = (v(outp) + v(outn)) / 2
  let idac[k] = i(vidac)
  destroy all
  let k = k + 1
end

* HALF STEP AT CODES 31 AND 32
alter vsel5 dc = 0
alter vsel4 dc = $vhigh
alter vsel3 dc = $vhigh
alter vsel2 dc = $vhigh
alter vsel1 dc = $vhigh
alter vsel0 dc = $vhigh
alter vselh dc = $vhigh
op
let vhalf[0] = v(outp) - v(outn)
destroy all
alter vsel5 dc = $vhigh
alter vsel4 dc = 0
alter vsel3 dc = 0
alter vsel2 dc = 0
alter vsel1 dc = 0
alter vsel0 dc = 0
op
let vhalf[1] = v(outp) - v(outn)
destroy all

* FIGURES
let step_mv = 1000 * (vdiff[63] - vdiff[0]) / 63
let range_mv = 1000 * (vdiff[63] - vdiff[0]) / 2
let vdiff_31_mv = 1000 * vdiff[31]
let vdiff_32_mv = 1000 * vdiff[32]
let vdiff_31_half_mv = 1000 * vhalf[0]
let half_step_mv = 1000 * (vhalf[1] - vdiff[32])
let half_step_lsb = half_step_mv / step_mv
let cm_shift_mv = 1000 * (vecmax(vcm) - vecmin(vcm))
let dsteps = vector(63)
let k = 0
while k < 63
  let dsteps[k] = vdiff[k + 1] - vdiff[k]
  let k = k + 1
end
let dnl_worst_lsb = vecmax(abs(dsteps / (step_mv / 1000) - 1))
let i_dac_ua = 1e6 * mean(idac)
let vout_cm_v = vcm[32]
print step_mv range_mv vdiff_31_mv vdiff_32_mv vdiff_31_half_mv half_step_mv half_step_lsb cm_shift_mv dnl_worst_lsb i_dac_ua vout_cm_v
.endc
.end
