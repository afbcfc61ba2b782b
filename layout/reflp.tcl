source layout/draw.tcl
begin reflp

# CAPS
# C2 as two equal halves in one column, sharing both plates, with its plates
# leaving on the left at the channel. C4, C3 and C1 stand in a second column,
# left-aligned, so that their plate pickups on the right fall at different x.
cmim_large c2b 0 0 75 51.98
cmim_large c2a 0 [expr {[lindex [bbox c2b] 3] + 2.0}] 75 51.98
join_column {c2b c2a}

set x [expr {[lindex [bbox c2b] 2] + 2.0}]
set y 0
foreach {name w l} {c4 7.6 7.6 c3 25.7 25.7 c1 32 66.99} {
    set y [expr {[lindex [cmim_large $name $x $y $w $l] 3] + 1.8}]
}

# RESISTORS
# under C2, above the channel
set bb [rppd r2 2.0 14.0 50 0.5]
set bb [rppd r3 [expr {[lindex $bb 2] + 3.0}] 14.0 13.5 1.27]
rppd r4 [expr {[lindex $bb 2] + 3.0}] 14.0 2 1.24
rppd_across r1 77.0 20.0 0.5 40

# CHANNEL
set pitch 1.3
set nets {
    vss      0.8 1 {c2b.bot c3.bot c4.bot}
    replica1 0.5 0 {c2b.top r2.n r3.p}
    replica2 0.5 0 {c3.top r3.n r4.p}
    replica  0.5 0 {c4.top c1.bot r4.n}
    out      0.5 1 {c1.top r1.n}
    vdd      0.8 1 {r2.p}
}
set last [channel $nets 1.5 $pitch]

plates c2b [expr {$track(vss) + 2.0 * $pitch}] left
plates c4 4.8 right
plates c3 [expr {[lindex [bbox c3] 1] + 2.0}] right
plates c1 [expr {[lindex [bbox c1] 1] + 2.0}] right

route $nets

# The input is taken at the resistor's head, on the block's right edge, where
# vrgc of the core arrives.
lassign $pickup(r1.p) x y
label_at in $x $y metal4
port make

finish
