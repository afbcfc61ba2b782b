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

# LOWER TAIL ROW
# M3 is four parallel units of 26 fingers in two rows, the upper row flipped
# so that every tail drain faces the channel between them.
set x 0
set x [next [mos tail_a nmos $x 0 2.0 0.5 26 0 13]]
set bb [mos tail_b nmos $x 0 2.0 0.5 26 0 13]
set tail_right [lindex $bb 2]
set pitch 1.1

# TAIL CHANNEL
set tail_nets {
    vss/low  0.8 1 {tail_a.s tail_a.b tail_b.s tail_b.b tail_c.s tail_c.b tail_d.s tail_d.b bridge_vss.low}
    nbias    0.5 1 {tail_a.g tail_b.g tail_c.g tail_d.g}
    tail/low 0.8 0 {tail_a.d tail_b.d tail_c.d tail_d.d bridge_tail.low}
}
set tail_last [channel $tail_nets [expr {[lindex $bb 3] + 1.6}] $pitch]

# UPPER TAIL ROW
set row_y [expr {$tail_last + 2.1}]
set x 0
set x [next [mos tail_c nmos $x $row_y 2.0 0.5 26 1 13]]
set bb [mos tail_d nmos $x $row_y 2.0 0.5 26 1 13]
set row_top [lindex $bb 3]

# LOADS
# matched segments of one orientation, beside the tails
set x [expr {$tail_right + 2.0}]
set bb [rppd_across load_n $x 2.0 8 3.2]
rppd_across load_p [expr {[lindex $bb 2] + 1.6}] 2.0 8 3.2

# OUTPUT CHANNEL
# The upper tails' sources reach both vss tracks, which ties the dummies'
# drains to the rest of vss.
set output_nets {
    vss/out 0.8 0 {tail_c.s tail_d.s pair_dl.d pair_dr.d}
    vdd   0.8 1 {load_n.p load_p.p}
    outn  0.5 1 {pair_a1.d pair_a2.d load_n.n}
    outp  0.5 1 {pair_b1.d pair_b2.d load_p.n}
}
set output_last [channel $output_nets [expr {$row_top + 1.6}] $pitch]

# PAIR ROW
# ABBA units, flipped so that the drains face the output channel, with a
# shorted dummy at each end
set x 0
set pair_y [expr {$output_last + 2.1}]
foreach {name fingers tap} {pair_dl 2 0 pair_a1 20 10 pair_b1 20 10 pair_b2 20 10 pair_a2 20 10 pair_dr 2 0} {
    set bb [mos $name nmos $x $pair_y 2.0 0.13 $fingers 1 $tap]
    set x [next $bb]
}
set pair_top [lindex $bb 3]

# INPUT CHANNEL
set input_nets {
    tail/high 0.8 0 {pair_a1.s pair_b1.s pair_b2.s pair_a2.s bridge_tail.high}
    vss/high  0.8 0 {pair_dl.s pair_dl.g pair_dl.b pair_a1.b pair_b1.b pair_b2.b pair_a2.b
                    pair_dr.s pair_dr.g pair_dr.b bridge_vss.high}
    inp   0.5 1 {pair_a1.g pair_a2.g}
    inn   0.5 1 {pair_b1.g pair_b2.g}
}
channel $input_nets [expr {$pair_top + 1.6}] $pitch {inp inn}

bridge bridge_tail -2.5 $track(tail/low) $track(tail/high)
bridge bridge_vss -3.8 $track(vss/low) $track(vss/high)

route $tail_nets
route $output_nets
route $input_nets

finish
