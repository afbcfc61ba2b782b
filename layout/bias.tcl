source layout/draw.tcl
begin bias

set gap 3.0
set margin [expr {0.85 + 0.65 + 0.46}] ;# track to a bar pickup, and on to the device origin

# LOWER ROW
# the ibias mirror interdigitated (M0 split in two around M1 and M11), the
# cascode branch on its left, then the OTA load and M8, with one open column
# after M8 for C2's top plate
set x 0
set x [next [mos m15 nmos $x 0 0.5 3.5 1]]
set x [next [mos m13 nmos $x 0 2.0 0.5 1]]
foreach name {m0a m1 m11 m0b m7 m6 m8} {
    if {$name in {m7 m6}} {
        set x [next [mos $name nmos $x 0 1.0 1.0 1]]
    } else {
        set x [next [mos $name nmos $x 0 2.0 0.5 1]]
    }
}
set otao_x [expr {[lindex $pickup(m8.s) 0] + 1.0}]

# LOWER CHANNEL
set pitch 0.9
set lower_nets {
    vss          0.6 1 {m15.s m15.b m13.b m0a.s m0a.b m1.s m1.b m11.s m11.b m0b.s m0b.b
                        m7.s m7.b m6.s m6.b m8.s m8.b r3.n r4.n}
    sink         0.5 0 {m11.d m13.s}
    cascode/low  0.5 0 {m15.d m15.g m13.g bridge_cascode.low}
    pshift/low   0.5 1 {m13.d bridge_pshift.low}
    ibias        0.5 1 {m0a.d m0a.g m0b.d m0b.g m11.g r1.p}
    nbias        0.5 1 {m1.g r1.n c1.top}
    pbias/low    0.5 1 {m8.d bridge_pbias.low}
    otao         0.5 0 {m5a.d m5b.d m7.d m8.g c2.top}
    otad         0.5 0 {m4a.d m4b.d m6.d m6.g m7.g}
    ptail        0.5 0 {m1.d m2.d m2.g m3.g}
}
set lower_last [channel $lower_nets 5.2 $pitch]

# MIDDLE ROW
# the OTA tail pair and the replica pair as ABBA units between dummies, all
# flipped so that their drains face the lower channel
set middle [expr {$lower_last + $margin}]
set x 0
set x [next [mos m2 pmos $x $middle 2.0 0.5 2 1]]
set x [next [mos m3 pmos $x $middle 2.0 0.5 2 1]]
foreach name {dummy_l m4a m5a m5b m4b dummy_r} {
    set x [next [mos $name pmos $x $middle 2.0 0.5 1 1]]
}
set resistor_x [expr {$x - 0.5}]

# UPPER CHANNEL
set upper_nets {
    otas         0.5 0 {m3.d m4a.s m5a.s m5b.s m4b.s}
    vref         0.5 0 {m4a.g m4b.g r2d.p}
    vdd          0.8 1 {m2.s m2.b m3.s m3.b dummy_l.d dummy_l.g dummy_l.s dummy_l.b
                        m4a.b m5a.b m5b.b m4b.b dummy_r.d dummy_r.g dummy_r.s dummy_r.b
                        m9a.s m9a.b m10a.s m10a.b m10b.s m10b.b m9b.s m9b.b m16.s m16.b
                        m12a.s m12a.b m14.s m14.b m12b.s m12b.b r2a.p}
    vrep         0.5 0 {m5a.g m5b.g m10a.d m10b.d r4.p}
    pbias/high   0.5 0 {m9a.d m9a.g m10a.g m10b.g m9b.d m9b.g m16.g bridge_pbias.high}
    pshift/high  0.5 0 {m12a.d m12a.g m12b.d m12b.g m14.g bridge_pshift.high}
    cascode/high 0.5 0 {m14.d m16.d bridge_cascode.high}
}
set upper_first [expr {$middle + 4.1 - 0.46 + 0.65 + 0.85}]
set upper_last [channel $upper_nets $upper_first 1.0]

# UPPER ROW
# the pbias diode and its replica copy interdigitated, the start-up leak,
# and the pshift diode split around its l=2u copy
set upper [expr {$upper_last + $margin}]
set x 0
foreach name {m9a m10a m10b m9b} {
    set x [next [mos $name pmos $x $upper 2.0 0.5 1]]
}
set x [next [mos m16 pmos $x $upper 1.0 2.0 1]]
set x [next [mos m12a pmos $x $upper 2.0 0.5 1]]
set x [next [mos m14 pmos $x $upper 4.0 2.0 1]]
set x [next [mos m12b pmos $x $upper 2.0 0.5 1]]

# BRIDGES
# at the left end of the rows
foreach {name x} {pbias -2.2 pshift -3.2 cascode -4.2} {
    bridge bridge_$name $x $track($name/low) $track($name/high)
}

# RESISTORS
# the divider, R2 as four 18.5 um segments beside R3, then the replica R4 and
# R1, every segment 0.5 um wide and laid the same way. The segments are
# chained by Metal3 jumpers between neighbouring heads.
set resistor_y [expr {$lower_last + 0.85 + 0.3}]
set x $resistor_x
foreach {name length} {r2a 18.5 r2b 18.5 r2c 18.5 r2d 18.5 r3 19.4 r4 19.4 r1 19.4} {
    set x [expr {[lindex [rppd $name $x $resistor_y 0.5 $length] 2] + 1.8}]
}
proc jumper {from to} {
    global pickup
    lassign $pickup($from) x1 y1
    lassign $pickup($to) x2 y2
    rect metal3 [expr {$x1 - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x2 + 0.3}] [expr {max($y1, $y2) + 0.3}]
}
jumper r2a.n r2b.n
jumper r2b.p r2c.p
jumper r2c.n r2d.n
jumper r2d.p r3.p

# MIM CAPS
# C2 stands over the rows from the bottom edge and C1 beside it from the top
# edge. The bottom plates are joined across the gap and reach vss through a
# via under C2. Each top plate is taken by a TopMetal1 strap to an island
# below C1: C2's over the open column after M8, C1's under R1's nbias head,
# so that it shares that head's vertical.
lassign [bbox m6] - bottom
set bottom [expr {$bottom - 0.95}]
set top [expr {$upper + 5.64 + 0.95}]
set c2 [cmim c2 1.0 $bottom 30 30]
set c1 [cmim c1 [expr {[lindex $c2 2] + 1.5}] [expr {$top - 27.2}] 26 26]
rect metal5 [expr {[lindex $c2 2] - 0.5}] [expr {[lindex $c1 1] + 4.0}] \
    [expr {[lindex $c1 0] + 0.5}] [expr {[lindex $c1 1] + 14.0}]
stack {*}$pickup(m15.s) metal4 metal5

proc island {name x y} {
    global pickup
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    stack $x $y metal4 metal5
    set pickup($name.top) [list $x $y]
}

set island_y 4.5
lassign [where c2/C1] cx cy
rect metal6 [expr {$cx - 1.0}] [expr {$island_y - 1.0}] [expr {$otao_x + 1.0}] [expr {$island_y + 1.0}]
island c2 $otao_x $island_y
lassign [where c1/C1] cx cy
set nbias_x [lindex $pickup(r1.n) 0]
rect metal6 [expr {$nbias_x - 1.0}] [expr {$island_y - 1.0}] [expr {$nbias_x + 1.0}] $cy
island c1 $nbias_x $island_y

route $lower_nets
route $upper_nets

finish
