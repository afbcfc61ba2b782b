source layout/draw.tcl
begin eq

set gap 3.0
set pitch 1.3

# A cap's top plate leaves on the left by a TopMetal1 strap to a Metal5
# island, and its bottom plate on the right by a Metal5 tab, both at height
# y, so that each plate is picked up on its own side of the block's centre.
proc plates_apart {name y} {
    global pickup
    lassign [bbox $name] x1 y1 x2 y2
    lassign [where $name/C1] cx cy
    set xt [expr {$x1 - 2.0}]
    set xb [expr {$x2 + 1.8}]
    rect metal6 [expr {$xt - 1.0}] [expr {$y - 1.0}] $cx [expr {$y + 1.0}]
    rect via5 [expr {$xt - 0.5}] [expr {$y - 0.5}] [expr {$xt + 0.5}] [expr {$y + 0.5}]
    rect metal5 [expr {$xt - 1.0}] [expr {$y - 1.0}] [expr {$xt + 1.0}] [expr {$y + 1.0}]
    stack $xt $y metal4 metal5
    set pickup($name.top) [list $xt $y]
    rect metal5 [expr {$x2 - 0.5}] [expr {$y - 1.0}] [expr {$xb + 0.5}] [expr {$y + 1.0}]
    stack $xb $y metal4 metal5
    set pickup($name.bot) [list $xb $y]
}

# TAIL ROW
# The split tails as ABBA units of 8 and 9 fingers, 17 a side. Gates,
# sources and bodies drop to the channel below. The drains rise past the
# switch row to the source tracks, each from the stripe whose vertical
# clears the switch row's pickups.
set x 0
foreach {name fingers tap} {tail_a1 8 6 tail_b1 9 8 tail_b2 8 6 tail_a2 9 4} {
    set bb [mos $name nmos $x 0 2.0 0.5 $fingers 0 $tap]
    set x [next $bb]
}
set middle [expr {([lindex [bbox tail_b1] 2] + [lindex [bbox tail_b2] 0]) / 2.0}]

set tail_nets {
    vss/tail 0.8 0 {tail_a1.s tail_a1.b tail_b1.s tail_b1.b tail_b2.s tail_b2.b tail_a2.s tail_a2.b
                    bridge_tail.low}
    nbias    0.5 1 {tail_a1.g tail_b1.g tail_b2.g tail_a2.g}
}
set track(vss/tail) -2.4
set track(nbias) -3.7

# SWITCH ROW
# The rate switches near the ends, the degeneration rppd halves across in
# two columns with the rate-low switch between them, sp on the left and sn
# on the right. The upper resistors are set a micron outwards so that
# their heads clear the lower ones'. C2's pull-downs close the row.
set switch_y 6.3
set lower_y [expr {$switch_y + 1.0}]
set upper_y [expr {$switch_y + 4.2}]
# M5 starts 18.51 um left of the centre line, which puts M7's middle on it.
set bb [mos m5 nmos [expr {$middle - 18.51}] $switch_y 2.0 0.13 8]
set x_left [next $bb]
rppd_across r5 $x_left $lower_y 2 5.07
rppd_across r3 [expr {$x_left - 1.0}] $upper_y 2 4.89
set bb [mos m7 nmos [next [bbox r5]] $switch_y 2.0 0.13 2]
set x_right [next $bb]
rppd_across r6 $x_right $lower_y 2 5.07
rppd_across r4 [expr {$x_right + 1.0}] $upper_y 2 4.89
set bb [mos m6 nmos [next [bbox r4]] $switch_y 2.0 0.13 8]
set inverter_x [next $bb]

# C2 pull-downs
# Flipped, so that each drain lands on its plate's track below the row.
# M10 stands as close to M5 as its source vertical allows beside M5's gate,
# and M11 mirrors it about the centre line.
set hold_x [expr {[lindex [bbox m5] 0] - 4.3}]
set bb [mos m10 nmos $hold_x $switch_y 0.5 0.13 1 1]
widen_gate_contact m10 $switch_y
lassign $bb hold_left - hold_right
mos m11 nmos [expr {2 * $middle - $hold_right + $hold_x - $hold_left}] $switch_y 0.5 0.13 1 1
widen_gate_contact m11 $switch_y

# DEGENERATION CAPS
# Both stand on the centre line, C2 over the tails and C1 over the switch
# row and the source tracks, clear of the inputs.
set c2_bottom -2.7
cmim c2 [expr {$middle - 3.8}] $c2_bottom 6.4 6.4
cmim c1 [expr {$middle - 4.45}] [expr {$c2_bottom + 8.8}] 7.7 7.7

# LOWER CHANNEL
# The switch gates take the lowest tracks, so that their verticals stop
# short of the pair's sources.
set lower_nets {
    vss/low 0.8 1 {m10.s m10.b m5.b m7.b m6.b m11.s m11.b m9.b m9.s bridge_tail.high bridge_vss.low}
    rate    0.5 1 {m5.g m6.g m9.g m8.g}
    rateb   0.5 0 {m10.g m7.g m11.g m9.d m8.d}
    sp      0.5 0 {tail_a1.d tail_a2.d pair_a1.s pair_a2.s m5.d r5.n r3.n c1.top}
    sn      0.5 0 {tail_b1.d tail_b2.d pair_b1.s pair_b2.s m6.d r6.p r4.p c1.bot}
    inp     0.5 1 {pair_a1.g pair_a2.g}
    inn     0.5 1 {pair_b1.g pair_b2.g}
}
set lower_last [channel $lower_nets 12.5 $pitch {inp}]
plates_apart c1 [expr {[lindex [bbox c1] 3] - 1.0}]
plates_apart c2 1.0

# LOCAL INVERTER
# It stands over M11, in the corner between the channel and the loads, so
# that the pull-downs fit in the row without widening the block.
set inverter_y [expr {$track(rateb) + 2.4}]
set bb [mos m9 nmos $inverter_x $inverter_y 0.5 0.13 1]
widen_gate_contact m9 $inverter_y
set bb [mos m8 pmos [next $bb] $inverter_y 1.0 0.13 1]
widen_gate_contact m8 $inverter_y

# SWITCH-ROW NETS
# Each runs on a short track at the height of one of its own pickups: the
# switches' source bars below the row, M7's drain bar, and the upper
# resistors' heads.
set local_nets {
    capp   0.5 0 {m10.d m5.s c2.top}
    capn   0.5 0 {c2.bot m6.s m11.d}
    lown   0.5 0 {m7.s r6.n}
    lowp   0.5 0 {r5.p m7.d}
    centre 0.5 0 {r3.p r4.n}
}
foreach name {capp capn lown} {
    set track($name) [lindex $pickup(m5.s) 1]
}
set track(lowp) [lindex $pickup(m7.d) 1]
set track(centre) [lindex $pickup(r3.p) 1]

# PAIR ROW
# ABBA units with a shorted dummy at each end, each drain taken from the
# unit's middle stripe, away from its gate strap.
set pair_y [expr {$lower_last + 2.2}]
set bb [abba_pair_row $middle $pair_y]
set pair_top [lindex $bb 3]
set pair_right [lindex $bb 2]

# LOADS
# Two segments a side across, ABBA from the bottom, beside the pair. The
# outn segments' heads are a little left of the outp segments', so that
# each output's verticals share one column.
set load_x [expr {$pair_right + 2.9}]
set y [expr {$pair_y + 0.2}]
foreach {name dx} {load_na 0 load_pa 1.2 load_pb 1.2 load_nb 0} {
    rppd_across $name [expr {$load_x + $dx}] $y 1 4.93
    set y [expr {$y + 1.5}]
}

# UPPER CHANNEL
set upper_nets {
    vss/high 0.8 0 {pair_dl.d pair_dl.s pair_dl.g pair_dl.b pair_a1.b pair_b1.b pair_b2.b pair_a2.b
                   pair_dr.d pair_dr.s pair_dr.g pair_dr.b bridge_vss.high}
    outn     0.5 1 {pair_a1.d pair_a2.d load_na.n load_nb.n}
    outp     0.5 1 {pair_b1.d pair_b2.d load_pa.n load_pb.n}
    vdd      0.8 1 {load_na.p load_pa.p load_pb.p load_nb.p m8.s m8.b}
}
set upper_last [channel $upper_nets [expr {$pair_top + 2.2}] $pitch {outn outp}]

# ROUTING
# vss runs in all three channels, joined at the left end beyond M10's gate.
set bridge_x [expr {[lindex [bbox m10] 0] - 1.6}]
bridge bridge_tail $bridge_x $track(vss/tail) $track(vss/low)
bridge bridge_vss $bridge_x $track(vss/low) $track(vss/high)

route $tail_nets
route $local_nets
route $lower_nets
route $upper_nets

finish
