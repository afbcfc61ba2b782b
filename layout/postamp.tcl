source layout/draw.tcl
begin postamp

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

# TAIL ROW
# split tails as ABBA units, the degeneration resistor between the inner two
set x 0
set x [next [mos tail_a1 nmos $x 0 2.0 0.5 8]]
set x [next [mos tail_b1 nmos $x 0 2.0 0.5 8]]
set x [next [rppd rs $x 0.5 4 1.3]]
set x [next [mos tail_b2 nmos $x 0 2.0 0.5 8]]
set bb [mos tail_a2 nmos $x 0 2.0 0.5 8]
set right [lindex $bb 2]
set middle [expr {([lindex [bbox rs] 0] + [lindex [bbox rs] 2]) / 2.0}]

# LOWER CHANNEL
set pitch 1.3
set lower_nets {
    vss/low 0.8 1 {tail_a1.s tail_a1.b tail_b1.s tail_b1.b tail_b2.s tail_b2.b tail_a2.s tail_a2.b
                  pair_dl.s pair_dl.g pair_dr.s pair_dr.g bridge_vss.low}
    nbias 0.5 1 {tail_a1.g tail_b1.g tail_b2.g tail_a2.g}
    sp    0.5 0 {tail_a1.d tail_a2.d pair_a1.s pair_a2.s rs.p c1.top}
    sn    0.5 0 {tail_b1.d tail_b2.d pair_b1.s pair_b2.s rs.n c1.bot}
    inp   0.5 1 {pair_a1.g pair_a2.g}
    inn   0.5 1 {pair_b1.g pair_b2.g}
}
set lower_first 5.4
set lower_last [channel $lower_nets $lower_first $pitch {inp}]

# PAIR ROW
# ABBA units with a shorted dummy at each end. Each unit's drain leaves from
# its middle stripe, away from the gate strap, to keep drain-to-gate coupling
# off the input.
set pair_y [expr {$lower_last + 2.2}]
set width 0
foreach {name fingers} {pair_dl 2 pair_a1 5 pair_b1 5 pair_b2 5 pair_a2 5 pair_dr 2} {
    set width [expr {$width + ($fingers * 0.53 + 1.94) + $gap}]
}
set x [expr {$middle - ($width - $gap) / 2.0 + 0.46}]
foreach {name fingers tap} {pair_dl 2 0 pair_a1 5 2 pair_b1 5 2 pair_b2 5 2 pair_a2 5 2 pair_dr 2 0} {
    set bb [mos $name nmos $x $pair_y 2.0 0.15 $fingers 0 $tap]
    set x [next $bb]
}
set pair_top [lindex $bb 3]

# UPPER CHANNEL
set upper_nets {
    vss/high 0.8 0 {pair_dl.d pair_dl.b pair_a1.b pair_b1.b pair_b2.b pair_a2.b pair_dr.d pair_dr.b bridge_vss.high}
    outn  0.5 1 {pair_a1.d pair_a2.d load_na.n load_nb.n}
    outp  0.5 1 {pair_b1.d pair_b2.d load_pa.n load_pb.n}
    vdd   0.8 1 {load_na.p load_pa.p load_pb.p load_nb.p}
}
set upper_first [expr {$pair_top + 2.2}]
set upper_last [channel $upper_nets $upper_first $pitch {outn outp}]

# LOAD ROW
# each load as two parallel halves, placed ABBA about the middle
set load_y [expr {$upper_last + 1.3}]
set x [expr {$middle - (4 * 1.0 + 3 * 3.0) / 2.0}]
foreach name {load_na load_pa load_pb load_nb} {
    rppd $name $x $load_y 1 4.0
    set x [expr {$x + 4.0}]
}

# DEGENERATION CAP
# C1 stands over the whole block, centred on the resistor, and its plates
# leave on the right at the lower channel.
set cap_x [expr {$middle - 24.1}]
set cap_y -1.6
cmim_large c1 $cap_x $cap_y 47 47
plates c1 [expr {$track(sp) - $pitch}] right

bridge bridge_vss -2.5 $track(vss/low) $track(vss/high)

route $lower_nets
route $upper_nets

finish
