source layout/draw.tcl
begin outbuf

set gap 2.8

# OUTPUT TRACKS
# The loads sit in a column right of the pair, the lower one with its heads
# on the vdd track.
set track(outn) 3.0
set track(vdd) 4.1
set track(outp) 5.2

# PAIR ROW
# ABBA units of 4 um fingers, drains down to the outputs and gates up to the
# inputs, with a shorted dummy at each end. A gap under 2.75 um brings one
# unit's gate vertical within 0.85 um of the previous unit's source vertical.
# The generator is wrapped for this row only. Contacts over the middle half of
# each finger and a ring contacted on its right side alone cut the Miller,
# drain-to-tail and gate-to-ring capacitance. Below 50% the source vias miss
# the contacts.
rename magic::gencell gencell_kit
proc magic::gencell {args} { gencell_kit {*}$args diffcov 50 gtc 0 gbc 0 }
set x 0
set pair_y [expr {$track(outp) + 2.1}]
foreach {name fingers tap} {pair_dl 2 0 pair_a1 10 4 pair_b1 10 4 pair_b2 10 6 pair_a2 10 6 pair_dr 2 0} {
    set bb [mos $name nmos $x $pair_y 4.0 0.13 $fingers 1 $tap]
    set x [next $bb]
}
rename magic::gencell {}
rename gencell_kit magic::gencell
set pair_right [lindex $bb 2]
set pair_top [lindex $bb 3]

# LOADS
# Two matched segments of one orientation. The upper one is set 1.2 um to the
# right so that its verticals pass beside the lower one's heads.
set load_x [expr {$pair_right + 1.0}]
rppd_across load_n $load_x [expr {$track(vdd) - 4.0}] 8 3.2
rppd_across load_p [expr {$load_x + 1.2}] [expr {$track(vdd) + 5.6}] 8 3.2

proc heads {name} {
    global pickup
    if {[lindex $pickup($name.p) 0] < [lindex $pickup($name.n) 0]} {
        return [list $name.p $name.n]
    }
    return [list $name.n $name.p]
}
lassign [heads load_n] load_n_out load_n_vdd
lassign [heads load_p] load_p_out load_p_vdd

# INPUT CHANNEL
# inn runs below inp, so that no gate vertical crosses the other input, and
# both keep about 1 um more than the usual spacing.
set track(inn) [expr {$pair_top + 1.8}]
set track(inp) [expr {$track(inn) + 2.1}]
set track(vss/in) [expr {$track(inp) + 2.5}]
set track(tail/in) [expr {$track(vss/in) + 1.1}]

# TAIL ROWS
# M3 is two units of 52 fingers, both with drains down, the lower one onto
# the tail track of the input channel.
set tail_low_y [expr {$track(tail/in) + 2.1}]
set bb [mos tail_a nmos 0 $tail_low_y 2.0 0.5 52 1 26]
set tail_right [lindex $bb 2]

set tail_nets {
    vss/bias  0.8 1 {tail_a.s tail_a.b tail_b.s tail_b.b bridge_vss.high}
    nbias     0.5 1 {tail_a.g tail_b.g}
    tail/bias 0.8 0 {tail_b.d bridge_tail.high}
}
set tail_last [channel $tail_nets [expr {[lindex $bb 3] + 1.6}] 1.1]
mos tail_b nmos 0 [expr {$tail_last + 2.1}] 2.0 0.5 52 1 26

# ROUTING
set output_nets [list \
    outn 0.5 1 [list pair_a1.d pair_a2.d $load_n_out] \
    vdd  0.8 1 [list $load_n_vdd $load_p_vdd] \
    outp 0.5 1 [list pair_b1.d pair_b2.d $load_p_out]]
set input_nets {
    inn       0.3 1 {pair_b1.g pair_b2.g}
    inp       0.3 1 {pair_a1.g pair_a2.g}
    vss/in    0.5 0 {pair_dl.s pair_dl.g pair_dl.b pair_dl.d pair_a1.b pair_b1.b pair_b2.b pair_a2.b
                     pair_dr.s pair_dr.g pair_dr.b pair_dr.d bridge_vss.low}
    tail/in   0.8 0 {pair_a1.s pair_b1.s pair_b2.s pair_a2.s tail_a.d bridge_tail.low}
}

set bridge_x [expr {$tail_right + 1.6}]
bridge bridge_vss $bridge_x $track(vss/in) $track(vss/bias)
bridge bridge_tail [expr {$bridge_x + 1.1}] $track(tail/in) $track(tail/bias)

route $output_nets
route $input_nets
route $tail_nets

finish
