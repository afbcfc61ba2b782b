* caldac step, range, mid codes, half step and common mode
.include ../spice/core.spice
.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Vidac vdd vdddac 0
Ib vdd ibsrc 50u
Rib ibsrc ibias 1meg
Cib ibsrc 0 0.5p
xbias ibias nbias pbias pshift vdd 0 bias

* CODE COUNTER AND HALF THROUGH THE KIT BUFFERS
* The codes are stepped in one transient, one code every 20 ns, and half rises
* after the first count. A fresh operating point for each code needs gmin
* stepping at slow_hot once the buffers are in, and some end far from any
* physical state.
Vsel0 sel0 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
Vsel1 sel1 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
Vsel2 sel2 0 pulse(0 {vdd} 80n 100p 100p 79.9n 160n)
Vsel3 sel3 0 pulse(0 {vdd} 160n 100p 100p 159.9n 320n)
Vsel4 sel4 0 pulse(0 {vdd} 320n 100p 100p 319.9n 640n)
Vsel5 sel5 0 pulse(0 {vdd} 640n 100p 100p 639.9n 1280n)
Vselh selh 0 pulse(0 {vdd} 1280n 100p 100p 2560n 5120n)
xbuf5 code5 sel5 vdd 0 sg13g2_buf_2
xbuf4 code4 sel4 vdd 0 sg13g2_buf_2
xbuf3 code3 sel3 vdd 0 sg13g2_buf_2
xbuf2 code2 sel2 vdd 0 sg13g2_buf_2
xbuf1 code1 sel1 vdd 0 sg13g2_buf_2
xbuf0 code0 sel0 vdd 0 sg13g2_buf_2
xbufh half selh vdd 0 sg13g2_buf_2

* INPUT STAGE, PAIR AND THE CHAIN AFTER THEM
* The core in the dark, with its reference from the low-pass.
Cpd in 0 0.4p
xcore in vrgc vref outp outn nbias pshift vdd 0 core
xreflp vrgc vref vdd 0 reflp
xpa1 outp outn pa1p pa1n nbias vdd 0 postamp
xpa2 pa1p pa1n pa2p pa2n nbias vdd 0 postamp
xob pa2p pa2n bufp bufn nbias vdd 0 outbuf

* BUFFER LOAD
* The comparator's inputs are crossed as in the front end, and its clock is
* held low through the kit buffer, so it stays in reset.
Cload bufp bufn 200f
Vclk clksrc 0 dc 0
Rclk clksrc clkin 50
xclk clk clkin vdd 0 sg13g2_buf_4
xcomp bufn bufp clk cmpraw vdd 0 comp

xdut code5 code4 code3 code2 code1 code0 half outp outn pbias vdddac 0 caldac

.control
set num_threads=1
save outp outn bufp bufn vidac#branch
tran 0.1n 2.56u
let vd_t = v(outp) - v(outn)
let vc_t = (v(outp) + v(outn)) / 2
let id_t = i(vidac)
let vb_t = v(bufp) - v(bufn)
linearize vd_t vc_t id_t vb_t

* READ EACH CODE
* Each code is read 2 ns before the next edge, on the 0.1 ns grid of the
* linearized plot. Codes 0 to 63 come with half low and again with half high.
let vdiff = vector(64)
let vhalf = vector(64)
let vcm = vector(64)
let idac = vector(64)
let vbuf = vector(64)
let k = 0
while k < 128
  let index = (k + 1) * 200 - 20
  if k < 64
    let vdiff[k] = vd_t[index]
    let vcm[k] = vc_t[index]
    let idac[k] = id_t[index]
    let vbuf[k] = vb_t[index]
  else
    let vhalf[k - 64] = vd_t[index]
  end
  let k = k + 1
end

* FIGURES
let step_mv = 1000 * (vdiff[63] - vdiff[0]) / 63
let range_mv = 1000 * (vdiff[63] - vdiff[0]) / 2
let vdiff_31_mv = 1000 * vdiff[31]
let vdiff_32_mv = 1000 * vdiff[32]
let vdiff_31_half_mv = 1000 * vhalf[31]
let half_step_mv = 1000 * (vhalf[32] - vdiff[32])
let half_step_lsb = half_step_mv / step_mv
let half_spread_lsb = (vecmax(vhalf - vdiff) - vecmin(vhalf - vdiff)) / (step_mv / 1000)
let cm_shift_mv = 1000 * (vecmax(vcm) - vecmin(vcm))
let dsteps = vector(63)
let k = 0
while k < 63
  let dsteps[k] = vdiff[k + 1] - vdiff[k]
  let k = k + 1
end
let dnl_worst_lsb = vecmax(abs(dsteps / (step_mv / 1000) - 1))

* LARGEST STEP AT THE BUFFER
* Half stays low. The steps are read at the buffer's differential output, so
* the chain's gain and any code at which it limits are included.
let bsteps = vector(63)
let k = 0
while k < 63
  let bsteps[k] = vbuf[k + 1] - vbuf[k]
  let k = k + 1
end
let max_step_mv = 1000 * vecmax(abs(bsteps))
let i_dac_ua = 1e6 * mean(idac)
let vout_cm_v = vcm[32]
print step_mv range_mv vdiff_31_mv vdiff_32_mv vdiff_31_half_mv half_step_mv half_step_lsb half_spread_lsb cm_shift_mv dnl_worst_lsb i_dac_ua vout_cm_v

* A dead DAC or a dead chain would pass the largest step on zero steps alone,
* so it is printed only when the mean step at the buffer is at least 1 mV,
* less than half of the step that two 1 uA units give through the chain.
let mean_bstep_mv = 1000 * abs(vbuf[63] - vbuf[0]) / 63
if mean_bstep_mv ge 1
  print max_step_mv
else
  echo dac_step: mean step at the buffer $&mean_bstep_mv mV, a dead DAC or chain
end
.endc
.end
