# Run by `make layout` as: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl
set out build/layout
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag *.gds] { file delete $stale }
drc off
snap internal

# GEOMETRY
# Every wire is painted from rectangles in microns. Device terminals are taken
# to Metal2 bars, each terminal has one pickup stacked up to Metal4, and Metal4
# verticals drop to one Metal3 track per net in the channel below the devices.
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc stack {x y from to} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    foreach layer [lrange $layers $first $last] {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

proc label_at {name x y layer} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
}

proc where {label} {
    goto $label
    return [lrange [box values] 0 1]
}

proc bbox {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

# terminal name -> pickup {x y} on Metal4
array set pickup {}

# EXTBLOCK
# Magic leaves the resistor marker (EXTBlock, 111/0) out of the GDS that it
# writes, so every rppd gets a read-only cell holding that rectangle, placed
# over its bounding box.
proc gds_record {type data} {
    return [binary format Su [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc gds_name {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}

proc write_marker_gds {path rects} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $stamp]
    append data [gds_record 0206 [gds_name markers]]
    append data [gds_record 0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
    foreach {name width height} $rects {
        append data [gds_record 0502 $stamp]
        append data [gds_record 0606 [gds_name $name]]
        append data [gds_record 0800 ""]
        append data [gds_record 0D02 [binary format S 111]]
        append data [gds_record 0E02 [binary format S 0]]
        append data [gds_record 1003 [binary format I10 [list 0 0 $width 0 $width $height 0 $height 0 0]]]
        append data [gds_record 1100 ""]
        append data [gds_record 0700 ""]
    }
    append data [gds_record 0400 ""]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

# DEVICES
# mos: finger width w (um), length l, nf fingers, lower left at (x, y).
# Drains (even stripes) rise to a bar above, sources (odd stripes) fall to a bar
# below, and the gate strap leaves on the left through the ring's open side.
proc mos {name type x y w l nf {guard 1}} {
    global pickup
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf conn_gates 1 \
        guard $guard glc 0 full_metal 0 viagate 0 viasrc 100 viadrn 100
    lassign [bbox $name] x1 y1 x2 y2
    lassign [where $name/[expr {$nf == 1 ? "D" : "D0"}]] x0 yc
    lassign [where $name/G] gx gy
    set pitch [expr {$l + 0.38}]
    set top [expr {$y2 + 0.4}]
    set bottom [expr {$y1 - 0.4}]

    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x0 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$sx - 0.1}] $yc [expr {$sx + 0.1}] [expr {$top + 0.5}]
        } else {
            rect metal2 [expr {$sx - 0.1}] [expr {$bottom - 0.5}] [expr {$sx + 0.1}] $yc
        }
    }
    set last_drain [expr {$x0 + 2 * ($nf / 2) * $pitch}]
    rect metal2 [expr {$x0 - 0.1}] $top [expr {$last_drain + 0.1}] [expr {$top + 0.5}]
    rect metal2 [expr {$x0 + $pitch - 0.1}] [expr {$bottom - 0.5}] [expr {$x2 + 1.0}] $bottom

    # drain pickup on the first stripe, source at the bar's right end
    stack $x0 [expr {$top + 0.25}] metal2 metal4
    set pickup($name.d) [list $x0 [expr {$top + 0.25}]]
    stack [expr {$x2 + 0.7}] [expr {$bottom - 0.25}] metal2 metal4
    set pickup($name.s) [list [expr {$x2 + 0.7}] [expr {$bottom - 0.25}]]

    # gate strap out to the left
    rect metal1 [expr {$x1 - 1.0}] [expr {$gy - 0.08}] $gx [expr {$gy + 0.08}]
    stack [expr {$x1 - 0.7}] $gy metal1 metal4
    set pickup($name.g) [list [expr {$x1 - 0.7}] $gy]

    # body from the ring's right side
    if {$guard} {
        set by [expr {$y1 + 0.8}]
        stack [expr {$x2 - 0.2}] $by metal1 metal4
        set pickup($name.b) [list [expr {$x2 - 0.2}] $by]
    }
    return [list $x1 $y1 $x2 $y2]
}

# rppd of width w and length l, lower left at (x, y); the top head is taken to
# the right so that both pickups can drop to the channel.
proc rppd {name x y w l} {
    global pickup markers
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w $w l $l nx 1 bar 0 guard 0
    lassign [bbox $name] x1 y1 x2 y2
    lassign [where $name/R1] tx ty
    lassign [where $name/R2] bx by

    set marker extblock_[string map {. p} ${w}x${l}]
    if {![info exists markers($marker)]} {
        set markers($marker) [list [expr {round(($x2 - $x1) * 1000)}] [expr {round(($y2 - $y1) * 1000)}]]
    }
    lappend markers(places) $marker $x1 $y1

    rect metal2 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {$x2 + 1.0}] [expr {$ty + 0.3}]
    stack [expr {$x2 + 0.7}] $ty metal2 metal4
    set pickup($name.p) [list [expr {$x2 + 0.7}] $ty]
    stack $bx $by metal2 metal4
    set pickup($name.n) [list $bx $by]
    return [list $x1 $y1 $x2 $y2]
}

# cap_cmim of w by l, lower left at (x, y). The top plate (TopMetal1) and the
# bottom plate (Metal5) are both brought down to Metal4 beside the cap, on the
# side that faces the channel.
proc cmim {name x y w l side} {
    global pickup
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    lassign [bbox $name] x1 y1 x2 y2
    lassign [where $name/C1] cx cy
    if {$side eq "above"} {
        set yp [expr {$y2 + 2.0}]
        set tab [list [expr {$y2 - 1.0}] [expr {$y2 + 2.5}]]
    } else {
        set yp [expr {$y1 - 2.0}]
        set tab [list [expr {$y1 - 2.5}] [expr {$y1 + 1.0}]]
    }
    rect metal6 [expr {$cx - 1.0}] [expr {min($cy, $yp - 1.0)}] [expr {$cx + 1.0}] [expr {max($cy, $yp + 1.0)}]
    rect metal6 [expr {$cx - 1.0}] [expr {$yp - 1.0}] [expr {$x2 + 3.0}] [expr {$yp + 1.0}]
    rect via5 [expr {$x2 + 1.5}] [expr {$yp - 0.5}] [expr {$x2 + 2.5}] [expr {$yp + 0.5}]
    rect metal5 [expr {$x2 + 1.0}] [expr {$yp - 1.0}] [expr {$x2 + 3.0}] [expr {$yp + 1.0}]
    stack [expr {$x2 + 2.0}] $yp metal4 metal5
    set pickup($name.top) [list [expr {$x2 + 2.0}] $yp]
    rect metal5 [expr {$x1 + 1.0}] [lindex $tab 0] [expr {$x1 + 2.0}] [lindex $tab 1]
    set yb [expr {$side eq "above" ? $y2 + 2.0 : $y1 - 2.0}]
    stack [expr {$x1 + 1.5}] $yb metal4 metal5
    set pickup($name.bot) [list [expr {$x1 + 1.5}] $yb]
    return [list $x1 $y1 $x2 $y2]
}

# ROUTING
# A net is one Metal3 track at height y, joined by a Metal4 vertical from each
# of its pickups.
set verticals {}
set clashes {}

proc net {name y width pins {port 0}} {
    global pickup verticals clashes
    set xs {}
    foreach pin $pins {
        lassign $pickup($pin) px py
        lappend xs $px
        set low [expr {min($py, $y) - 0.5}]
        set high [expr {max($py, $y) + 0.5}]
        foreach {other ox olow ohigh} $verticals {
            if {$other ne $name && abs($ox - $px) < 0.85 && $low < $ohigh && $olow < $high} {
                lappend clashes "$pin of $name at x $px against $other at x $ox"
            }
        }
        lappend verticals $name $px $low $high
        if {$py > $y} {
            rect metal4 [expr {$px - 0.2}] $y [expr {$px + 0.2}] $py
        } else {
            rect metal4 [expr {$px - 0.2}] $py [expr {$px + 0.2}] $y
        }
        rect via3 [expr {$px - 0.3}] [expr {$y - 0.3}] [expr {$px + 0.3}] [expr {$y + 0.3}]
        rect metal4 [expr {$px - 0.3}] [expr {$y - 0.3}] [expr {$px + 0.3}] [expr {$y + 0.3}]
    }
    set xmin [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set xmax [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set half [expr {$width / 2.0}]
    rect metal3 $xmin [expr {$y - $half}] $xmax [expr {$y + $half}]
    label_at $name $xmin $y metal3
    if {$port} { port make }
}

load core -silent
box values 0 0 0 0
set gap 3.0

proc next {bbox} {
    global gap
    return [expr {[lindex $bbox 2] + $gap}]
}

proc top_of {bbox} {
    global row_top
    set row_top [expr {max($row_top, [lindex $bbox 3])}]
}

# LOWER ROW
# bypass caps of the two bias filters, the pair with its tail and loads, and
# the common-gate device and second booster next to the input-node devices above
set row_top 0
set x 0
top_of [set bb [cmim cpb $x 0 28.5 28.5 above]]
set x [expr {[lindex $bb 2] + 6.0}]
top_of [set bb [cmim cml $x 0 28.5 28.5 above]]
set x [expr {[lindex $bb 2] + 6.0}]
set low 24.0

top_of [set bb [mos tail nmos $x $low 2.0 0.5 32]]
set x [next $bb]

# loads side by side between dummies
foreach name {load_dl load_n load_p load_dr} {
    top_of [set bb [rppd $name $x $low 2 4.83]]
    set x [next $bb]
}

# ABBA units with a shorted dummy at each end
foreach {name fingers} {pair_dl 2 pair_a1 10 pair_b1 10 pair_b2 10 pair_a2 10 pair_dr 2} {
    top_of [set bb [mos $name nmos $x $low 2.0 0.18 $fingers]]
    set x [next $bb]
}

top_of [set bb [mos m1 nmos $x $low 2.0 0.25 24]]
set x [next $bb]
top_of [set bb [mos mb2 nmos $x $low 2.0 0.25 4]]

# CHANNEL
set track [expr {$row_top + 2.5}]
set pitch 1.3
# The pair's own nets lie nearest the lower row and the bias filters' nearest
# the upper row, so that verticals from the two rows meet only on shared nets.
set nets {
    tail   0.5 0 {pair_a1.s pair_b1.s pair_b2.s pair_a2.s tail.d}
    outn   0.5 1 {pair_a1.d pair_a2.d load_n.n}
    outp   0.5 1 {pair_b1.d pair_b2.d load_p.n}
    vref   0.5 1 {pair_b1.g pair_b2.g}
    vss    0.8 1 {pair_dl.d pair_dl.s pair_dl.g pair_dl.b pair_a1.b pair_b1.b pair_b2.b pair_a2.b
                  pair_dr.d pair_dr.s pair_dr.g pair_dr.b tail.s tail.b load_dl.p load_dl.n
                  load_dr.p load_dr.n rs.n m1.b mb1.s mb1.b mb2.b mnl.s mnl.b}
    vdd    0.8 1 {load_n.p load_p.p rd.p ml1.s ml1.b mls.s mls.b rgp.p mp1.s mp1.b
                  mdl.s mdl.b cpb.top cml.top}
    vrgc   0.5 1 {pair_a1.g pair_a2.g rd.n m1.d}
    nbias  0.5 1 {tail.g mnl.g}
    in     0.8 1 {m1.s rs.p rls.n cls1.top cls2.top cls3.top mb2.s mp1.d}
    g1     0.5 0 {m1.g ml1.d mb1.d mb2.g}
    gp     0.5 0 {rgp.n mb2.d mp1.g}
    gb1    0.5 0 {mb1.g mls.d rls.p cls1.bot cls2.bot cls3.bot}
    pbias  0.5 1 {rpb.p}
    pbf    0.5 0 {rpb.n mls.g cpb.bot}
    pdl    0.5 0 {mdl.d mdl.g mnl.d rml.p}
    pl1    0.5 0 {rml.n ml1.g cml.bot}
}
set upper [expr {$track + [llength $nets] / 4 * $pitch + 2.5}]

# UPPER ROW
# bias filters and the first booster, then the input-node devices over the
# common-gate device, and the level-shift caps at the end
proc upper_row {x} {
    global upper
    set x [next [mos mnl nmos $x $upper 2.0 0.5 4]]
    set x [next [mos mdl pmos $x $upper 5.0 0.3 8]]
    foreach {name length} {rml 40 rpb 40} {
        set x [next [rppd $name $x $upper 0.5 $length]]
    }
    set x [next [mos ml1 pmos $x $upper 5.0 0.3 24]]
    set x [next [mos mb1 nmos $x $upper 2.0 0.13 16]]
    set x [next [mos mls pmos $x $upper 2.25 0.5 2]]
    set x [next [rppd rgp $x $upper 0.5 16.5]]
    set x [next [rppd rd $x $upper 5 18]]
    set x [next [rppd rs $x $upper 4 10]]
    set x [next [rppd rls $x $upper 0.5 19.4]]
    set x [next [mos mp1 pmos $x $upper 1.0 0.5 1]]
    foreach name {cls1 cls2 cls3} {
        set x [expr {[lindex [cmim $name $x [expr {$upper + 3.0}] 26.5 26.5 below] 2] + 6.0}]
    }
}

# The upper row is first drawn in a scratch cell to learn its pickups, and then
# placed at the first offset where none of its verticals meets one of the
# lower row's on another net.
set y $track
foreach {name wire port pins} $nets {
    foreach pin $pins { set net_of($pin) $name }
    set track_of($name) $y
    set y [expr {$y + $pitch}]
}
set lower_pins [array names pickup]
set places $markers(places)
load trial -silent
upper_row 0
set markers(places) $places
load core

set offset 60.0
while {1} {
    set free 1
    foreach pin [array names pickup] {
        if {$pin in $lower_pins} continue
        lassign $pickup($pin) ux uy
        set ux [expr {$ux + $offset}]
        set ulow [expr {$track_of($net_of($pin)) - 0.5}]
        foreach other $lower_pins {
            if {$net_of($other) eq $net_of($pin)} continue
            lassign $pickup($other) lx ly
            set lhigh [expr {$track_of($net_of($other)) + 0.5}]
            if {abs($ux - $lx) < 0.85 && $ulow < $lhigh} {
                set free 0
                break
            }
        }
        if {!$free} break
    }
    if {$free} break
    set offset [expr {$offset + 0.1}]
    if {$offset > 100} { puts stderr "no free offset for the upper row"; quit -noprompt }
}
upper_row $offset

foreach {name wire port pins} $nets {
    net $name $track $wire $pins $port
    set track [expr {$track + $pitch}]
}

# RESISTOR MARKERS
set rects {}
foreach marker [array names markers extblock_*] {
    lappend rects $marker {*}$markers($marker)
}
write_marker_gds markers.gds $rects
gds readonly true
gds read markers.gds
load core
foreach {marker mx my} $markers(places) {
    box values ${mx}um ${my}um ${mx}um ${my}um
    getcell $marker
}

# OUTPUT
# Two Metal4 verticals of different nets that come too close would short or
# break the spacing rule, so the layout is not written at all.
if {[llength $clashes]} {
    foreach clash $clashes { puts stderr "clash: $clash" }
    quit -noprompt
}
select top cell
writeall force
gds write core.gds
quit -noprompt
