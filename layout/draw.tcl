# CELL
# A script calls begin with its cell's name, draws, and calls finish. Each cell
# keeps its Magic files in its own folder under build/layout, so that the
# scripts can run side by side, and its GDS goes to build/layout/CELL.gds.
proc begin {name} {
    global cell
    set cell $name
    file mkdir build/layout/$name
    cd build/layout/$name
    foreach stale [glob -nocomplain *.mag *.gds] { file delete $stale }
    drc off
    snap internal
    load $name -silent
    box values 0 0 0 0
}

# GEOMETRY
# Every wire is painted from rectangles in microns. Device terminals are taken
# to Metal2 bars, each terminal has one pickup stacked up to Metal4, and Metal4
# verticals drop to one Metal3 track per net in the channel beside the row.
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
# mos: finger width w (um), length l, nf fingers, lower left at (x, y). Drains
# (even stripes) go to a bar above and sources (odd stripes) to a bar below, or
# the other way round when flipped, and the gate strap leaves on the left.
proc mos {name type x y w l nf {flip 0} {tap 0}} {
    global pickup
    box values ${x}um ${y}um ${x}um ${y}um
    # Via1 covers only the quarter of each stripe nearest its bar, so that
    # drain and source Metal2 never run side by side over the fingers.
    set drain_via [expr {$flip ? "+25" : "-25"}]
    set source_via [expr {$flip ? "-25" : "+25"}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf conn_gates 1 \
        guard 1 glc 0 full_metal 0 viagate 0 viasrc $source_via viadrn $drain_via
    lassign [bbox $name] x1 y1 x2 y2
    lassign [where $name/[expr {$nf == 1 ? "D" : "D0"}]] x0 yc
    lassign [where $name/G] gx gy
    set pitch [expr {$l + 0.38}]
    set top [expr {$y2 + 0.4}]
    set bottom [expr {$y1 - 0.4}]
    if {$flip} {
        set drain_bar [list [expr {$bottom - 0.5}] $bottom]
        set source_bar [list $top [expr {$top + 0.5}]]
        set drain_y [expr {$bottom - 0.25}]
        set source_y [expr {$top + 0.25}]
    } else {
        set drain_bar [list $top [expr {$top + 0.5}]]
        set source_bar [list [expr {$bottom - 0.5}] $bottom]
        set drain_y [expr {$top + 0.25}]
        set source_y [expr {$bottom - 0.25}]
    }

    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x0 + $k * $pitch}]
        set bar [expr {$k % 2 == 0 ? $drain_bar : $source_bar}]
        set far [expr {[lindex $bar 0] > $yc ? [lindex $bar 1] : [lindex $bar 0]}]
        rect metal2 [expr {$sx - 0.1}] [expr {min($yc, $far)}] [expr {$sx + 0.1}] [expr {max($yc, $far)}]
    }
    set last_drain [expr {$x0 + 2 * ($nf / 2) * $pitch}]
    rect metal2 [expr {$x0 - 0.1}] [lindex $drain_bar 0] [expr {$last_drain + 0.1}] [lindex $drain_bar 1]
    rect metal2 [expr {$x0 + $pitch - 0.1}] [lindex $source_bar 0] [expr {$x2 + 1.0}] [lindex $source_bar 1]

    # drain pickup on stripe tap (the first by default), source at the bar's
    # right end
    set xd [expr {$x0 + $tap * $pitch}]
    stack $xd $drain_y metal2 metal4
    set pickup($name.d) [list $xd $drain_y]
    stack [expr {$x2 + 0.7}] $source_y metal2 metal4
    set pickup($name.s) [list [expr {$x2 + 0.7}] $source_y]

    # gate strap out to the left
    rect metal1 [expr {$x1 - 1.0}] [expr {$gy - 0.08}] $gx [expr {$gy + 0.08}]
    stack [expr {$x1 - 0.7}] $gy metal1 metal4
    set pickup($name.g) [list [expr {$x1 - 0.7}] $gy]

    # body from the ring's right side
    set by [expr {$flip ? $y2 - 0.8 : $y1 + 0.8}]
    stack [expr {$x2 - 0.2}] $by metal1 metal4
    set pickup($name.b) [list [expr {$x2 - 0.2}] $by]
    return [list $x1 $y1 $x2 $y2]
}

# rppd of width w and length l, lower left at (x, y); the top head is taken to
# the right so that both pickups can drop to a channel.
proc rppd {name x y w l} {
    global pickup markers
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w $w l $l nx 1 bar 0 guard 0
    lassign [bbox $name] x1 y1 x2 y2
    lassign [where $name/R1] tx ty
    lassign [where $name/R2] bx by

    global cell
    set marker ${cell}_extblock_[string map {. p} ${w}x${l}]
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

# rppd laid along x, lower left at (x, y), with a pickup on each head
proc rppd_across {name x y w l} {
    global pickup markers
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l nx 1 bar 0 guard 0
    select cell $name
    rotate 90
    move to ${x}um ${y}um
    select clear
    lassign [bbox $name] x1 y1 x2 y2
    lassign [where $name/R1] tx ty
    lassign [where $name/R2] bx by

    global cell
    set marker ${cell}_extblock_[string map {. p} ${w}x${l}]_across
    if {![info exists markers($marker)]} {
        set markers($marker) [list [expr {round(($x2 - $x1) * 1000)}] [expr {round(($y2 - $y1) * 1000)}]]
    }
    lappend markers(places) $marker $x1 $y1

    stack $tx $ty metal2 metal4
    set pickup($name.p) [list $tx $ty]
    stack $bx $by metal2 metal4
    set pickup($name.n) [list $bx $by]
    return [list $x1 $y1 $x2 $y2]
}

# cap_cmim of w by l, lower left at (x, y)
proc cmim {name x y w l} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    return [bbox $name]
}

# Both plates leave the cap on one side at height yp: the bottom plate (Metal5)
# by a tab, and the top plate (TopMetal1) by a strap over that tab, each
# stacked down to Metal4.
proc plates {name yp side} {
    global pickup
    lassign [bbox $name] x1 y1 x2 y2
    lassign [where $name/C1] cx cy
    if {$side eq "left"} {
        set edge $x1
        set out -1
    } else {
        set edge $x2
        set out 1
    }
    set xb [expr {$edge + $out * 1.8}]
    set xt [expr {$edge + $out * 4.8}]

    rect metal5 [expr {min($edge - $out * 0.5, $edge + $out * 2.3)}] [expr {$yp - 1.0}] \
        [expr {max($edge - $out * 0.5, $edge + $out * 2.3)}] [expr {$yp + 1.0}]
    stack $xb $yp metal4 metal5
    set pickup($name.bot) [list $xb $yp]

    rect metal6 [expr {min($cx, $xt + $out)}] [expr {$yp - 1.0}] [expr {max($cx, $xt + $out)}] [expr {$yp + 1.0}]
    rect via5 [expr {$xt - 0.5}] [expr {$yp - 0.5}] [expr {$xt + 0.5}] [expr {$yp + 0.5}]
    rect metal5 [expr {$xt - 1.0}] [expr {$yp - 1.0}] [expr {$xt + 1.0}] [expr {$yp + 1.0}]
    stack $xt $yp metal4 metal5
    set pickup($name.top) [list $xt $yp]
}

# Caps in one column share both plates: the bottom plates by a Metal5 strap
# down their left edge, the top plates by a TopMetal1 strap down their middle.
proc join_column {names} {
    lassign [bbox [lindex $names 0]] x1 low
    lassign [bbox [lindex $names end]] - - - high
    lassign [where [lindex $names 0]/C1] cx first
    lassign [where [lindex $names end]/C1] - last
    rect metal5 $x1 $low [expr {$x1 + 1.0}] $high
    rect metal6 [expr {$cx - 1.0}] $first [expr {$cx + 1.0}] $last
}

# ROUTING
# A net is one Metal3 track at height y, joined by a Metal4 vertical from each
# of its pickups. Supply and bias nets have a track in each channel, joined by
# a Metal4 bridge at the end of the middle row.
set verticals {}
set tracks {}
set clashes {}

proc net {name y width pins {port 0}} {
    global pickup verticals clashes tracks
    set name [lindex [split $name /] 0]
    set xs {}
    foreach pin $pins {
        lassign $pickup($pin) px py
        lappend xs $px
        set low [expr {min($py, $y) - 0.5}]
        set high [expr {max($py, $y) + 0.5}]
        foreach {other ox olow ohigh} $verticals {
            set apart [expr {abs($ox - $px)}]
            if {$apart >= 0.85 || $low >= $ohigh || $olow >= $high} continue
            if {$other ne $name} {
                lappend clashes "$pin of $name at x $px against $other at x $ox"
            } elseif {$apart > 0.01} {
                # close verticals of one net are joined, leaving no notch
                rect metal4 [expr {min($ox, $px) - 0.2}] [expr {max($low, $olow) + 0.2}] \
                    [expr {max($ox, $px) + 0.2}] [expr {min($high, $ohigh) - 0.2}]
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
    lappend tracks $name $xmin $xmax $y
    label_at $name $xmin $y metal3
    if {$port} { port make }
}

# Channels are laid out from their net lists: name, width, port, pins. The
# nets in spaced get an extra micron on each side, since their coupling to
# the neighbouring tracks loads the bandwidth.
proc channel {nets first pitch {spaced {}}} {
    global track
    set y $first
    set last ""
    foreach {name wire port pins} $nets {
        if {$last ne "" && ($name in $spaced || $last in $spaced)} {
            set y [expr {$y + 1.0}]
        }
        set track($name) $y
        set y [expr {$y + $pitch}]
        set last $name
    }
    return [expr {$y - $pitch}]
}

proc route {nets} {
    global track
    foreach {name wire port pins} $nets {
        net $name $track($name) $wire $pins $port
    }
}

# OUTPUT
# Two Metal4 verticals that come too close would short or leave a notch below
# the spacing rule, so the layout is not written at all.
proc finish {} {
    global cell markers clashes
    if {[llength $clashes]} {
        foreach clash $clashes { puts stderr "clash: $clash" }
        quit -noprompt
    }

    # resistor markers
    if {[info exists markers(places)]} {
        set rects {}
        foreach marker [array names markers ${cell}_extblock_*] {
            lappend rects $marker {*}$markers($marker)
        }
        write_marker_gds ${cell}_markers.gds $rects
        gds readonly true
        gds read ${cell}_markers.gds
        load $cell
        foreach {marker mx my} $markers(places) {
            box values ${mx}um ${my}um ${mx}um ${my}um
            getcell $marker
        }
    }

    select top cell
    writeall force
    gds write ../$cell.gds
    quit -noprompt
}

# The Magic PCell stops a cap_cmim at 30 um a side, short of the kit's own
# 5625 um2 limit, so larger caps pass their limits explicitly.
proc cmim_large {name x y w l} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmax 75.0 lmax 75.0
    return [bbox $name]
}

# A one-finger PCell of 0.13 um also draws a gate contact below the channel,
# whose Metal1 is under the minimum area, so it is made a little taller.
proc widen_gate_contact {name y} {
    global pickup
    set x0 [lindex $pickup($name.d) 0]
    rect metal1 $x0 [expr {$y + 0.28}] [expr {$x0 + 0.51}] [expr {$y + 0.47}]
}

# PLACEMENT
# next is the x of the device after a bounding box, a gap further on. A
# bridge joins the tracks of one net in two channels by a Metal4 vertical at x.
proc next {bbox} {
    global gap
    return [expr {[lindex $bbox 2] + $gap}]
}

# A pair of 2 um by 0.15 um fingers as ABBA units of five, with a shorted
# two-finger dummy at each end, centred on middle. Returns the last box.
proc abba_pair_row {middle y} {
    global gap
    set units {pair_dl 2 0 pair_a1 5 2 pair_b1 5 2 pair_b2 5 2 pair_a2 5 2 pair_dr 2 0}
    set width 0
    foreach {name fingers tap} $units {
        set width [expr {$width + ($fingers * 0.53 + 1.94) + $gap}]
    }
    set x [expr {$middle - ($width - $gap) / 2.0 + 0.46}]
    foreach {name fingers tap} $units {
        set bb [mos $name nmos $x $y 2.0 0.15 $fingers 0 $tap]
        set x [next $bb]
    }
    return $bb
}

proc bridge {name x low high} {
    global pickup
    set pickup($name.low) [list $x $high]
    set pickup($name.high) [list $x $low]
}
