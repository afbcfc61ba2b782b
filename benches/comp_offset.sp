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
* The first decision of every run is taken with vpre added and sets the SR latch
* to a known state. vpre is large enough that this holds for every trial of the
* search. The input then moves to the value under test at 8 ns and has settled
* long before the second decision, which is the one that is read.
Vdiff vd vpre 0
Vpre vpre 0 pulse(-0.1 0 8n 100p 100p 1u 2u)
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
save v(out) v(clk) v(vdd) v(xdut.x) v(xdut.y) v(xdut.outb) i(vicomp)
let failures = 0

* TRIP POINT SEARCH
* Every trial is read 8 ns after the second clock edge, 2 ns before reset. A
* decision counts only when both StrongARM outputs and both SR latch outputs
* sit at opposite rails and agree, and the latch was low before the edge.
* The range is a little wider above zero, so that no trial lands exactly on
* zero, where a run without mismatch is balanced and never decides.
* A step of 100 ps in place of 10 ps gave the same trip points to one trial
* step (0.03 mV) over 20 samples at slow_hot, and runs five times faster.
let lo = -0.032
let hi = 0.0321
let n = 0
while n lt 11
  let mid = (lo + hi) / 2
  alter vdiff dc = mid
  tran 100p 30n
  meas tran vsupply find v(vdd) at=30n
  meas tran vbefore find v(out) at=21n
  meas tran vx find v(xdut.x) at=30n
  meas tran vy find v(xdut.y) at=30n
  meas tran vout find v(out) at=30n
  meas tran voutb find v(xdut.outb) at=30n
  let low = 0.2 * vsupply
  let high = 0.8 * vsupply
  let start_low = vbefore lt low
  let decided_high = start_low and vx lt low and vy gt high and vout gt high and voutb lt low
  let decided_low = start_low and vy lt low and vx gt high and vout lt low and voutb gt high
  if decided_high
    let hi = mid
  else
    if decided_low
      let lo = mid
    else
      let failures = failures + 1
      echo "no decision at trial" $&n
    end
  end
  destroy all
  let n = n + 1
end

* both outcomes must have been seen, or the trip point lies outside the range
if hi gt 0.032 or lo lt -0.0319
  let failures = failures + 1
  echo "trip point outside the search range"
end
let trip = (lo + hi) / 2
if failures = 0
  let offset_mv = 1000 * trip
  print offset_mv
end

* DECISION TIME AT 1 MV
* Rising output at 1 mV above the trip point after a low decision, then falling
* output at 1 mV below it after a high decision. The slower one is printed.
let tdec_worst = 0
let direction = 0
while direction lt 2
  if direction = 0
    alter vdiff dc = trip + 0.001
  else
    alter vdiff dc = trip - 0.001
    alter @vpre[pulse] = [ 0.02 0 8n 100p 100p 1u 2u ]
  end
  tran 100p 30n
  meas tran vsupply find v(vdd) at=30n
  let half = 0.5 * vsupply
  meas tran tclk when v(clk)=$&half rise=2
  meas tran vx find v(xdut.x) at=30n
  meas tran vy find v(xdut.y) at=30n
  if direction = 0
    meas tran tout when v(out)=$&half rise=1 td=$&tclk
    let right = vx lt 0.2 * vsupply and vy gt 0.8 * vsupply
  else
    meas tran tout when v(out)=$&half fall=1 td=$&tclk
    let right = vy lt 0.2 * vsupply and vx gt 0.8 * vsupply
  end
  if right and tout gt tclk and tout lt tclk + 8e-9
    if tout - tclk gt tdec_worst
      let tdec_worst = tout - tclk
    end
  else
    let failures = failures + 1
    echo "no decision at 1 mV, direction" $&direction
  end
  destroy all
  let direction = direction + 1
end
if failures = 0
  let tdec_ps = 1e12 * tdec_worst
  print tdec_ps
end

* MEAN SUPPLY CURRENT
* decisions alternate at plus and minus 10 mV, so the SR latch flips every cycle
alter vdiff dc = 0.01
alter @vpre[pulse] = [ 0 -0.02 12n 100p 100p 19.8n 40n ]
tran 100p 82n
meas tran iavg avg i(vicomp) from=2n to=82n
let i_comp_ua = 1e6 * iavg
print i_comp_ua
.endc
.end
