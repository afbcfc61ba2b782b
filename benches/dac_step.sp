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

* CODE COUNT THROUGH THE KIT BUFFERS
* One DC sweep of count steps the codes 0 to 63 with half low (count 0 to 63)
* and again with half high (64 to 127). Each point starts from the last, which
* a fresh operating point for each code does not: with the kit buffers in, those
* needed gmin stepping at slow_hot and some ended far from any physical state.
Vcount count 0 0
Bsel0 sel0 0 v = {vdd}*(floor(v(count)) - 2*floor(v(count)/2))
Bsel1 sel1 0 v = {vdd}*(floor(v(count)/2) - 2*floor(v(count)/4))
Bsel2 sel2 0 v = {vdd}*(floor(v(count)/4) - 2*floor(v(count)/8))
Bsel3 sel3 0 v = {vdd}*(floor(v(count)/8) - 2*floor(v(count)/16))
Bsel4 sel4 0 v = {vdd}*(floor(v(count)/16) - 2*floor(v(count)/32))
Bsel5 sel5 0 v = {vdd}*(floor(v(count)/32) - 2*floor(v(count)/64))
Bselh selh 0 v = {vdd}*floor(v(count)/64)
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
* eq at rate low, where its gain and so the step at the buffer are larger
Vrate rate 0 0
xeq outp outn eqp eqn rate nbias vdd 0 eq
xpa1 eqp eqn pa1p pa1n nbias vdd 0 postamp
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
dc vcount 0.5 127.5 1
let vd_t = v(outp) - v(outn)
let vc_t = (v(outp) + v(outn)) / 2
let id_t = i(vidac)
let vb_t = v(bufp) - v(bufn)

* READ EACH CODE
* Codes 0 to 63 come with half low and again with half high.
let vdiff = vector(64)
let vhalf = vector(64)
let vcm = vector(64)
let idac = vector(64)
let vbuf = vector(64)
let k = 0
while k < 128
  let index = k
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
