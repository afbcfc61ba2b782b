source layout/draw.tcl
begin postamp

set gap 3.0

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
# The sources take the tracks under C1, and nbias lies between them and the
# inputs, which stay out from under C1.
set lower_nets {
    vss/low 0.8 1 {tail_a1.s tail_a1.b tail_b1.s tail_b1.b tail_b2.s tail_b2.b tail_a2.s tail_a2.b
                  pair_dl.s pair_dl.g pair_dr.s pair_dr.g bridge_vss.low}
    sp    0.5 0 {tail_a1.d tail_a2.d pair_a1.s pair_a2.s rs.p c1c.top}
    sn    0.5 0 {tail_b1.d tail_b2.d pair_b1.s pair_b2.s rs.n c1c.bot}
    nbias 0.5 1 {tail_a1.g tail_b1.g tail_b2.g tail_a2.g}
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
set bb [abba_pair_row $middle $pair_y]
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
    rppd $name $x $load_y 1 3.6
    set x [expr {$x + 4.0}]
}

# DEGENERATION CAP
# C1 is drawn as three parallel MIMs in an L, two over the tails and the
# source tracks and one beside the pair and the loads, so that no plate stands
# over the inputs, the outputs or the loads. The PCell stops at 75 um a side,
# so the long strip is split, and the areas add up to 47 um square.
set cap_bottom -1.6
set cap_right 96.4
set low_left -0.5
set low_split 47.95
set low_top 10.4
set side_x 46.0
set low_l [expr {$low_top - 1.2 - $cap_bottom}]
set left_w [expr {$low_split - $low_left - 1.2}]
set right_w [expr {$cap_right - $low_split - 1.2}]
set side_w [expr {$cap_right - $side_x - 1.2}]
set side_l [expr {round((47.0 * 47.0 - ($left_w + $right_w) * $low_l) / $side_w * 200) / 200.0}]
cmim_large c1a $low_left $cap_bottom $left_w $low_l
cmim_large c1c $low_split $cap_bottom $right_w $low_l
cmim_large c1b $side_x $low_top $side_w $side_l

# Top plates stop 0.8 um inside each Metal5 edge. They are joined by
# TopMetal1 over the whole of each gap, since a narrower strap leaves notches
# under the TopMetal1 spacing.
rect metal6 [expr {$low_split - 0.9}] [expr {$cap_bottom + 0.8}] [expr {$low_split + 0.9}] [expr {$low_top - 0.8}]
rect metal6 [expr {$side_x + 0.8}] [expr {$low_top - 0.9}] [expr {$cap_right - 0.8}] [expr {$low_top + 0.9}]
plates c1c 4.0 right
bridge bridge_vss -2.5 $track(vss/low) $track(vss/high)

route $lower_nets
route $upper_nets

finish
