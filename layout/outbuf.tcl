source layout/draw.tcl
begin outbuf

set gap 3.0

proc next {bbox} {
    global gap
    return [expr {[lindex $bbox 2] + $gap}]
}

proc bridge {name x low high} {
    global pickup
    set pickup($name.low) [list $x $high]
    set pickup($name.high) [list $x $low]
}

# TAIL AND LOAD ROW
# The tail's drain leaves from its middle stripe. The loads lie across,
# side by side, and are matched segments of one orientation.
set x [next [mos tail nmos 0 0 8.0 0.5 26 0 13]]
set bb [rppd_across load_n [expr {$x - 0.3}] 0.8 8 3.2]
rppd_across load_p [expr {[lindex $bb 2] + 1.6}] 0.8 8 3.2

# LOWER CHANNEL
set pitch 1.1
set lower_nets {
    vss/low 0.8 1 {tail.s tail.b pair_dl.d pair_dr.d bridge_vss.low}
    nbias 0.5 1 {tail.g}
    tail/low 0.8 0 {tail.d bridge_tail.low}
    vdd   0.8 1 {load_n.p load_p.p}
    outn  0.5 1 {pair_a1.d pair_a2.d load_n.n}
    outp  0.5 1 {pair_b1.d pair_b2.d load_p.n}
}
set lower_last [channel $lower_nets 11.2 $pitch]

# PAIR ROW
# ABBA units, flipped so that the drains face the loads' channel, with a
# shorted dummy at each end
set x 0
set pair_y [expr {$lower_last + 2.1}]
foreach {name fingers tap} {pair_dl 2 0 pair_a1 5 2 pair_b1 5 2 pair_b2 5 2 pair_a2 5 2 pair_dr 2 0} {
    set bb [mos $name nmos $x $pair_y 8.0 0.13 $fingers 1 $tap]
    set x [next $bb]
}
set pair_top [lindex $bb 3]

# UPPER CHANNEL
set upper_nets {
    tail/high 0.8 0 {pair_a1.s pair_b1.s pair_b2.s pair_a2.s bridge_tail.high}
    vss/high 0.8 0 {pair_dl.s pair_dl.g pair_dl.b pair_a1.b pair_b1.b pair_b2.b pair_a2.b
                   pair_dr.s pair_dr.g pair_dr.b bridge_vss.high}
    inp   0.5 1 {pair_a1.g pair_a2.g}
    inn   0.5 1 {pair_b1.g pair_b2.g}
}
set upper_last [channel $upper_nets [expr {$pair_top + 1.6}] $pitch]

bridge bridge_tail -2.5 $track(tail/low) $track(tail/high)
bridge bridge_vss -3.8 $track(vss/low) $track(vss/high)

route $lower_nets
route $upper_nets

finish
