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

# cap_cmim of w by l, lower left at (x, y). The bottom plate (Metal5) and the
# top plate (TopMetal1) are both brought down to Metal4 beside the cap.
proc cmim {name x y w l} {
    global pickup
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    lassign [bbox $name] x1 y1 x2 y2
    lassign [where $name/C1] cx cy
    set ytop [expr {$y2 + 2.0}]
    rect metal6 [expr {$cx - 1.0}] $cy [expr {$cx + 1.0}] [expr {$ytop + 1.0}]
    rect metal6 [expr {$cx - 1.0}] [expr {$ytop - 1.0}] [expr {$x2 + 3.0}] [expr {$ytop + 1.0}]
    rect via5 [expr {$x2 + 1.5}] [expr {$ytop - 0.5}] [expr {$x2 + 2.5}] [expr {$ytop + 0.5}]
    rect metal5 [expr {$x2 + 1.0}] [expr {$ytop - 1.0}] [expr {$x2 + 3.0}] [expr {$ytop + 1.0}]
    stack [expr {$x2 + 2.0}] $ytop metal4 metal5
    set pickup($name.top) [list [expr {$x2 + 2.0}] $ytop]
    rect metal5 [expr {$x1 + 1.0}] [expr {$y2 - 1.0}] [expr {$x1 + 2.0}] [expr {$y2 + 2.0}]
    stack [expr {$x1 + 1.5}] [expr {$y2 + 1.5}] metal4 metal5
    set pickup($name.bot) [list [expr {$x1 + 1.5}] [expr {$y2 + 1.5}]]
    return [list $x1 $y1 $x2 $y2]
}

# ROUTING
# A net is one Metal3 track at height y, joined by a Metal4 vertical from each
# of its pickups.
proc net {name y width pins {port 0}} {
    global pickup
    set xs {}
    foreach pin $pins {
        lassign $pickup($pin) px py
        lappend xs $px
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

# SINGLE-TO-DIFFERENTIAL PAIR
# ABBA units with a shorted dummy at each end
set x 0
foreach {name fingers} {pair_dl 2 pair_a1 10 pair_b1 10 pair_b2 10 pair_a2 10 pair_dr 2} {
    set x [expr {[lindex [mos $name nmos $x 0 2.0 0.18 $fingers] 2] + $gap}]
}
set x [expr {[lindex [mos tail nmos $x 0 2.0 0.5 32] 2] + $gap}]

# loads side by side between dummies
foreach name {load_dl load_n load_p load_dr} {
    set x [expr {[lindex [rppd $name $x 0 2 4.83] 2] + $gap}]
}

# INPUT STAGE
set x [expr {[lindex [rppd rd $x 0 5 10] 2] + $gap}]
set x [expr {[lindex [mos m1 nmos $x 0 2.0 0.25 12] 2] + $gap}]
set x [expr {[lindex [rppd rs $x 0 6 9] 2] + $gap}]
set x [expr {[lindex [mos mb1 nmos $x 0 2.0 0.13 4] 2] + $gap}]
set x [expr {[lindex [mos ml1 pmos $x 0 4.0 0.5 4] 2] + $gap}]
set x [expr {[lindex [mos mls pmos $x 0 2.0 0.5 2] 2] + $gap}]
set x [expr {[lindex [rppd rls $x 0 0.5 19.4] 2] + $gap}]
set x [expr {[lindex [mos ml2 pmos $x 0 2.0 0.5 2] 2] + $gap}]
set x [expr {[lindex [rppd rgp $x 0 0.5 40] 2] + $gap}]
set x [expr {[lindex [mos mb2 nmos $x 0 2.0 0.25 1] 2] + $gap}]
set x [expr {[lindex [mos mp1 pmos $x 0 1.0 0.5 1] 2] + $gap}]
set width $x

# LEVEL-SHIFT CAPACITOR
cmim cls 60 -50 20 20

# CHANNEL
set y -4.0
set pitch 1.6
set nets {
    vss    1.0 1 {pair_dl.d pair_dl.s pair_dl.g pair_dl.b pair_a1.b pair_b1.b pair_b2.b pair_a2.b
                  pair_dr.d pair_dr.s pair_dr.g pair_dr.b tail.s tail.b
                  load_dl.p load_dl.n load_dr.p load_dr.n rs.n m1.b mb1.s mb1.b mb2.b}
    vdd    1.0 1 {load_n.p load_p.p rd.p ml1.s ml1.b mls.s mls.b ml2.s ml2.b rgp.p mp1.s mp1.b}
    tail   0.5 0 {pair_a1.s pair_b1.s pair_b2.s pair_a2.s tail.d}
    outn   0.5 1 {pair_a1.d pair_a2.d load_n.n}
    outp   0.5 1 {pair_b1.d pair_b2.d load_p.n}
    vrgc   0.5 1 {pair_a1.g pair_a2.g rd.n m1.d}
    vref   0.5 1 {pair_b1.g pair_b2.g}
    nbias  0.5 1 {tail.g}
    in     1.0 1 {m1.s rs.p rls.n cls.bot mb2.s mp1.d}
    g1     0.5 0 {m1.g ml1.d mb1.d mb2.g}
    gb1    0.5 0 {mb1.g mls.d rls.p cls.top}
    gp     0.5 0 {ml2.d rgp.n mb2.d mp1.g}
    pbias  0.5 1 {ml1.g mls.g ml2.g}
}
foreach {name wire port pins} $nets {
    net $name $y $wire $pins $port
    set y [expr {$y - $pitch}]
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
select top cell
writeall force
gds write core.gds
quit -noprompt
