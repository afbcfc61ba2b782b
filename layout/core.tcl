# Run by `make layout` as: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl
source layout/draw.tcl
begin core

set gap 3.0

# LOWER ROW
# the pair as ABBA units with a shorted dummy at each end, its loads between
# dummies, and the tail
set x 0
# Each unit's drain leaves from its middle stripe, away from the gate strap,
# because drain-to-gate coupling here is multiplied by the pair's gain.
foreach {name fingers tap} {pair_dl 2 0 pair_a1 5 2 pair_b1 5 2 pair_b2 5 2 pair_a2 5 2 pair_dr 2 0} {
    set x [next [mos $name nmos $x 0 4.0 0.18 $fingers 0 $tap]]
}
foreach name {load_dl load_n load_p load_dr} {
    set x [next [rppd $name $x 0 2 4.83]]
}
mos tail nmos $x 0 8.0 0.5 30
set lower_top 11.0

# LOWER CHANNEL
# the pair's nets, the common-gate drain and the supplies
set pitch 1.3
set lower_nets {
    tail   0.5 0 {pair_a1.s pair_b1.s pair_b2.s pair_a2.s tail.d}
    outn   0.5 1 {pair_a1.d pair_a2.d load_n.n}
    outp   0.5 1 {pair_b1.d pair_b2.d load_p.n}
    vref   0.5 1 {pair_b1.g pair_b2.g}
    vrgc   0.5 1 {pair_a1.g pair_a2.g rd.n m1.s}
    ntail  0.5 0 {tail.g m6.d m7.d m7.g}
    pmirror 0.5 0 {m4.d m5.d m5.g m6.g}
    nbias/low 0.5 1 {m4.g bridge_nbias.low}
    vss/low   0.8 1 {pair_dl.d pair_dl.s pair_dl.g pair_dl.b pair_a1.b pair_b1.b pair_b2.b pair_a2.b
                  pair_dr.d pair_dr.s pair_dr.g pair_dr.b tail.s tail.b load_dl.p load_dl.n
                  load_dr.p load_dr.n rs.n m1.b mb2.b m4.s m4.b m7.s m7.b bridge_vss.low}
    vdd/low   0.8 1 {load_n.p load_p.p m5.s m5.b m6.s m6.b bridge_vdd.low}
}
set lower_last [channel $lower_nets [expr {$lower_top + 2.5}] $pitch {outn outp vrgc}]

# MIDDLE ROW
# the input stage in the order of the signal: RD and the common-gate device
# over the pair, the second booster, the sink, the return device and the
# level shifter
set middle [expr {$lower_last + 2.5 + 2.0}]
set x 5.0
set x [next [rppd rd $x $middle 5 18]]
set x [next [mos m1 nmos $x $middle 4.0 0.25 12]]
set x [next [mos mb2 nmos $x $middle 2.0 0.25 4]]
set x [next [rppd rs $x $middle 4 10]]
set x [next [mos mp1 pmos $x $middle 1.0 0.5 1]]
set x [next [rppd rgp $x $middle 0.5 16.5]]
set x [next [rppd rls $x $middle 0.5 19.4]]
set x [next [mos mls pmos $x $middle 2.25 0.5 2]]

# the tail's own bias, beside the level shifter
set x [expr {$x + 5.0}]
set x [next [mos m5 pmos $x $middle 2.0 0.5 2]]
set x [next [mos m6 pmos $x $middle 2.0 0.5 2]]
set x [next [mos m4 nmos $x $middle 2.0 0.5 1]]
set bb [mos m7 nmos $x $middle 4.0 0.5 2]
set bridge_x [expr {[lindex $bb 2] + 4.0}]
set middle_top [expr {$middle + 21.0}]

# UPPER CHANNEL
# M1, ML1 and MB1 take their sources on the even stripes (the proc's d
# pickups), so that vrgc and g1 get the six or four odd ones.
set upper_nets {
    in     0.8 1 {m1.d rs.p rls.n cls2.top mb2.s mp1.d}
    gp     0.5 0 {rgp.n mb2.d mp1.g}
    g1     0.5 0 {m1.g ml1.s mb1.s mb2.g}
    gb1    0.5 0 {mb1.g mls.d rls.p cls2.bot}
    vdd/high  0.8 0 {rd.p rgp.p mp1.s mp1.b mls.s mls.b ml1.d ml1.b mdl.s mdl.b cpb.top cml.top bridge_vdd.high}
    vss/high  0.8 0 {mb1.d mb1.b mnl.s mnl.b bridge_vss.high}
    nbias/high 0.5 0 {mnl.g bridge_nbias.high}
    pbias  0.5 1 {rpb.p}
    pbf    0.5 0 {rpb.n mls.g cpb.bot}
    pdl    0.5 0 {mdl.d mdl.g mnl.d rml.p}
    pl1    0.5 0 {rml.n ml1.g cml.bot}
}
set upper_first [expr {$middle_top + 2.5}]
set upper_last [channel $upper_nets $upper_first $pitch]

# UPPER ROW
# the booster pair with its g1 stripes toward the channel, then the bias filters
set upper [expr {$upper_last + 2.5 + 2.0}]
set x 1.25
set x [expr {[next [mos ml1 pmos $x $upper 10.0 0.3 12]] + 1.7}]
set x [next [mos mb1 nmos $x $upper 4.0 0.13 8]]
set x [next [mos mdl pmos $x $upper 10.0 0.3 4]]
set x [next [mos mnl nmos $x $upper 4.0 0.5 2]]

# the two 40 um filter resistors lie across, above the row
rppd_across rml 33.0 [expr {$upper + 16.0}] 0.5 40
rppd_across rpb 36.5 [expr {$upper + 19.0}] 0.5 40

# BRIDGES
foreach {name offset} {vss 0 vdd 1.3 nbias 2.6} {
    bridge bridge_$name [expr {$bridge_x + $offset}] $track($name/low) $track($name/high)
}

# MIM CAPS
# The level-shift caps stand in one column over the sink and the level
# shifter, clear of every g1 wire, and the two bias caps in a column beside
# them. The caps' plates come out at the upper channel.
set plate_y [expr {($upper_first + $upper_last) / 2.0}]
set x 38.0
set y [expr {$plate_y - 20.0 - 27.7 - 2.0}]
foreach name {cls1 cls2 cls3} {
    set y [expr {[lindex [cmim $name $x $y 26.5 26.5] 3] + 2.0}]
}
join_column {cls1 cls2 cls3}
plates cls2 $plate_y left

set x [expr {[lindex [bbox cls1] 2] + 3.0}]
set bb [cmim cpb $x [expr {$plate_y - 27.5}] 28.5 28.5]
plates cpb $plate_y right
cmim cml $x [expr {[lindex $bb 3] + 3.0}] 28.5 28.5
plates cml [expr {[lindex $bb 3] + 8.0}] right

route $lower_nets
route $upper_nets

# G1 CLEAR OF CLS
# CLS ties gb1 to the input, so g1 wiring beneath it would couple the
# booster's output back to its gate.
foreach name {cls1 cls2 cls3} {
    lassign [bbox $name] x1 y1 x2 y2
    foreach {net x low high} $verticals {
        if {$net eq "g1" && $x > $x1 - 1.0 && $x < $x2 + 1.0 && $low < $y2 && $high > $y1} {
            lappend clashes "g1 at x $x runs beneath $name"
        }
    }
    foreach {net low high y} $tracks {
        if {$net eq "g1" && $high > $x1 - 1.0 && $low < $x2 + 1.0 && $y > $y1 && $y < $y2} {
            lappend clashes "the g1 track runs beneath $name"
        }
    }
}

finish
