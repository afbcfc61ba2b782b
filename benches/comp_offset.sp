* comparator trip point, decision time and supply current
.param vdd=1.2
.param vcm=1.0

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.2
Vicomp vdd vddcomp 0

* CLOCK
Vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Rclk clksrc clkin 50
xclk clk clkin vdd 0 sg13g2_buf_4

* INPUTS
Vdiff vd vpre 0
Vpre vpre 0 pulse(0 0 12n 100p 100p 1u 2u)
Bsrcp srcp 0 v = v(cm) + 0.5 * v(vd)
Bsrcn srcn 0 v = v(cm) - 0.5 * v(vd)
Vcm cm 0 {vcm}
Rinp srcp inp 100
Rinn srcn inn 100
Cinp inp 0 400f
Cinn inn 0 400f

xdut inp inn clk out vddcomp 0 comp
xload outl out vdd 0 sg13g2_inv_1

.option method=gear
.control
set num_threads=1
save v(out) v(clk) v(inp) v(inn) i(vicomp)

* TRIP POINT SEARCH
let lo = -0.032
let hi = 0.032
let n = 0
while n < 11
  let mid = (lo + hi) / 2
  alter vdiff dc = mid
  tran 10p 9n
  meas tran vfinal find v(out) at=8.5n
  if vfinal > 0.6
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let n = n + 1
end
let offset_mv = 1000 * (lo + hi) / 2
print offset_mv

* DECISION TIME AT 1 MV
alter vdiff dc = (lo + hi) / 2 + 0.001
alter @vpre[pulse] = [ -0.02 0 12n 100p 100p 1u 2u ]
tran 10p 38n
meas tran tclk when v(clk)=0.6 rise=2
meas tran tout when v(out)=0.6 rise=1
if tout > tclk
  let tdec_ps = 1e12 * (tout - tclk)
  print tdec_ps
end
destroy all

* MEAN SUPPLY CURRENT
alter vdiff dc = 0.01
tran 10p 82n
meas tran iavg avg i(vicomp) from=2n to=82n
let i_comp_ua = 1e6 * iavg
print i_comp_ua
.endc
.end
