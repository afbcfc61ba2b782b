* chain_ac: s2d, reflp, eq at rate low, pa1, pa2 and outbuf from a source at the rgc output level into the comparator load
.param vdd=1.2

* SUPPLY AND BIAS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Vchain vdd vddc 0
Ib vdd ibsrc 50u
Rib ibsrc ibias 1meg
Cib ibsrc 0 0.5p
xbias ibias nbias pbias pshift vdd 0 bias

* SOURCE AT THE RGC OUTPUT
* 950 ohm is about RD, the output resistance of the input stage, and 0.91 V its
* output level at tt.
Vsrc src 0 dc 0.91 ac 1
Rsrc src vrgc 950

* CHAIN
xlp vrgc vref vdd 0 reflp
xs2d vrgc vref s2dp s2dn nbias vddc 0 s2d
Vrate rate 0 0
xeq s2dp s2dn eqp eqn rate nbias vddc 0 eq
xpa1 eqp eqn pa1p pa1n nbias vddc 0 postamp
xpa2 pa1p pa1n pa2p pa2n nbias vddc 0 postamp
xob pa2p pa2n outp outn nbias vddc 0 outbuf

* DAC AT MID CODE
xdac vdd 0 0 0 0 0 0 s2dp s2dn pbias vddc 0 caldac

* COMPARATOR AND OUTPUT LOAD
Cdiff outp outn 200f
Ccmpp outp 0 100f
Ccmpn outn 0 100f

* LOW-PASS STEP
Vstep stepin 0 pulse(0 0.85 10n 100p 100p 1u 2u)
xlpstep stepin stepout vdd 0 reflp

.control
set num_threads=1
save all

op
let vcm_s2d = (v(s2dp) + v(s2dn)) / 2
let vcm_eq = (v(eqp) + v(eqn)) / 2
let vcm_pa1 = (v(pa1p) + v(pa1n)) / 2
let vcm_pa2 = (v(pa2p) + v(pa2n)) / 2
let vcm_out = (v(outp) + v(outn)) / 2
let i_chain = i(vchain) * 1000
echo vcm_s2d_v = $&vcm_s2d
echo vcm_eq_v = $&vcm_eq
echo vcm_pa1_v = $&vcm_pa1
echo vcm_pa2_v = $&vcm_pa2
echo vcm_out_v = $&vcm_out
echo i_chain_ma = $&i_chain

* tail and source nodes for the saturation margins
echo vref_v = $&v(vref)
echo v_s2d_tail_v = $&v(xs2d.tail)
echo v_pa1_source_v = $&v(xpa1.sp)
echo v_pa2_source_v = $&v(xpa2.sp)
echo v_ob_tail_v = $&v(xob.tail)
echo vnbias_v = $&v(nbias)

ac dec 100 1e6 2e10
let gain = db(v(outp) - v(outn))
let g_s2d = db((v(s2dp) - v(s2dn)) / v(vrgc))
let g_in = db(v(vrgc))
let g_eq = db((v(eqp) - v(eqn)) / (v(s2dp) - v(s2dn)))
let g_pa1 = db((v(pa1p) - v(pa1n)) / (v(eqp) - v(eqn)))
let g_pa2 = db((v(pa2p) - v(pa2n)) / (v(pa1p) - v(pa1n)))
let g_ob = db((v(outp) - v(outn)) / (v(pa2p) - v(pa2n)))
meas ac gain_db find gain at=100e6
meas ac g_s2d_db find g_s2d at=100e6
meas ac g_eq_db find g_eq at=100e6
meas ac g_pa1_db find g_pa1 at=100e6
meas ac g_pa2_db find g_pa2 at=100e6
meas ac g_ob_db find g_ob at=100e6
meas ac gain_max max gain from=100e6 to=2e10
let gain_3db = gain_db - 3
meas ac bw_hz when gain=gain_3db fall=last
if gain_db > -1000 and bw_hz > 0
  let peaking = gain_max - gain_db
  let bw_mhz = bw_hz / 1e6
  echo gain_db = $&gain_db
  echo bw_mhz = $&bw_mhz
  echo peaking_db = $&peaking
  echo g_s2d_db = $&g_s2d_db
  echo g_eq_db = $&g_eq_db
  echo g_pa1_db = $&g_pa1_db
  echo g_pa2_db = $&g_pa2_db
  echo g_ob_db = $&g_ob_db
else
  echo chain_ac: ac measurement failed
end

* stage bandwidths for the model
let g_s2d_3db = g_s2d_db - 3
let g_eq_3db = g_eq_db - 3
let g_pa1_3db = g_pa1_db - 3
let g_pa2_3db = g_pa2_db - 3
let g_ob_3db = g_ob_db - 3
meas ac bw_s2d_hz when g_s2d=g_s2d_3db fall=last
meas ac bw_in_hz when g_in=-3 fall=last
meas ac bw_eq_hz when g_eq=g_eq_3db fall=last
meas ac bw_pa1_hz when g_pa1=g_pa1_3db fall=last
meas ac bw_pa2_hz when g_pa2=g_pa2_3db fall=last
meas ac bw_ob_hz when g_ob=g_ob_3db fall=last
meas ac g_pa1_max max g_pa1 from=100e6 to=2e10
if bw_in_hz > 0 and bw_s2d_hz > 0 and bw_eq_hz > 0 and bw_pa1_hz > 0 and bw_pa2_hz > 0 and bw_ob_hz > 0
  let bw_in_mhz = bw_in_hz / 1e6
  let bw_s2d_mhz = bw_s2d_hz / 1e6
  let bw_eq_mhz = bw_eq_hz / 1e6
  let bw_pa1_mhz = bw_pa1_hz / 1e6
  let bw_pa2_mhz = bw_pa2_hz / 1e6
  let bw_ob_mhz = bw_ob_hz / 1e6
  let peaking_pa1 = g_pa1_max - g_pa1_db
  echo bw_in_mhz = $&bw_in_mhz
  echo bw_s2d_mhz = $&bw_s2d_mhz
  echo bw_eq_mhz = $&bw_eq_mhz
  echo bw_pa1_mhz = $&bw_pa1_mhz
  echo bw_pa2_mhz = $&bw_pa2_mhz
  echo bw_ob_mhz = $&bw_ob_mhz
  echo peaking_pa1_db = $&peaking_pa1
else
  echo chain_ac: ac measurement failed
end

tran 0.5n 600n
let v63 = 0.85 * (1 - exp(-1))
meas tran t63 when v(stepout)=v63 rise=1
if t63 > 0
  let tau_ns = (t63 - 10e-9) * 1e9
  echo tau_ns = $&tau_ns
else
  echo chain_ac: reflp step failed
end
.endc
.end
