source layout/draw.tcl
begin comp

set gap 2.3

proc width_of {l nf} {
    return [expr {$nf * ($l + 0.38) + 1.94}]
}

# A row is centred on the axis at x = 0, or offset from it. Each entry is
# name, type, finger width, length, fingers, flip and drain tap.
proc row {devices y {offset 0.0}} {
    global gap
    set total [expr {-$gap}]
    foreach {name type w l nf flip tap} $devices {
        set total [expr {$total + [width_of $l $nf] + $gap}]
    }
    set x [expr {$offset - $total / 2.0}]
    foreach {name type w l nf flip tap} $devices {
        mos $name $type [expr {$x + 0.46}] $y $w $l $nf $flip $tap
        if {$nf == 1 && $l < 0.2} {
            widen_gate_contact $name $y
        }
        set x [expr {$x + [width_of $l $nf] + $gap}]
    }
}

# A second pickup on a terminal's own strap or bar, dx along it, for a
# vertical that would come too close to another net's at the first place.
proc shift_pickup {pin dx} {
    global pickup
    lassign $pickup($pin) x y
    set from [expr {[string match *.g $pin] ? "metal1" : "metal2"}]
    clear_stack $x $y $from
    set x [expr {$x + $dx}]
    stack $x $y $from metal4
    set pickup($pin) [list $x $y]
}

# The first stack is taken down to its bar or strap, so that nothing is left
# above it for another net's wire to touch.
proc clear_stack {x y from} {
    set layers [expr {$from eq "metal1" ? {via1 metal2 via2 metal3 via3 metal4} : {via2 metal3 via3 metal4}}]
    box values [expr {$x - 0.3}]um [expr {$y - 0.3}]um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
    foreach layer $layers {
        erase $layer
    }
    # erasing a via takes its lower metal with it
    paint $from
}

array set owner {}

proc wire {name y width pins {port 0}} {
    global owner pickup
    foreach pin $pins {
        set owner($pin) [lindex [split $name /] 0]
    }
    net $name $y $width $pins $port

    # Via pads of one track closer than a vertical's spacing, and short drops,
    # are filled to the pads' width, which leaves no notch.
    set xs [lsort -real [lmap pin $pins {lindex $pickup($pin) 0}]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a > 0.01 && $b - $a < 0.85} {
            rect metal3 [expr {$a - 0.3}] [expr {$y - 0.3}] [expr {$b + 0.3}] [expr {$y + 0.3}]
        }
    }
    foreach pin $pins {
        lassign $pickup($pin) px py
        if {abs($py - $y) > 0.01 && abs($py - $y) < 1.2} {
            foreach layer {metal3 metal4} {
                rect $layer [expr {$px - 0.3}] [expr {min($py, $y) - 0.3}] [expr {$px + 0.3}] [expr {max($py, $y) + 0.3}]
            }
        }
    }
}

# A rail is a Metal4 vertical at x that joins one net's tracks at the heights
# given. Each track reaches it through a pin NAME.railK.
proc rail {name x heights} {
    global pickup verticals
    set low [tcl::mathfunc::min {*}$heights]
    set high [tcl::mathfunc::max {*}$heights]
    rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    set k 0
    foreach y $heights {
        set pickup($name.rail$k) [list $x $y]
        incr k
    }
    lappend verticals $name $x [expr {$low - 0.5}] [expr {$high + 0.5}]
}

# Two pickups of one net side by side are joined on Metal4 alone.
proc join_pickups {first second} {
    global pickup
    lassign $pickup($first) x1 y1
    lassign $pickup($second) x2 y2
    rect metal4 [expr {min($x1, $x2) - 0.3}] [expr {min($y1, $y2) - 0.3}] \
        [expr {max($x1, $x2) + 0.3}] [expr {max($y1, $y2) + 0.3}]
}

# A Metal3 track must not pass over a pickup of another net.
proc check_tracks {} {
    global tracks pickup owner clashes
    foreach {name low high y} $tracks {
        foreach pin [array names owner] {
            if {$owner($pin) eq $name} continue
            lassign $pickup($pin) px py
            if {$px > $low - 0.5 && $px < $high + 0.5 && abs($py - $y) < 0.66} {
                lappend clashes "track $name at y $y passes over $pin of $owner($pin)"
            }
        }
    }
}

# ROWS
# The pair's halves form a quad about the axis, with a dummy at each row end.
# The two pair rows sit 0.45 um either side of the axis, which keeps the
# quad's centroids together and puts the gate pickups of the rows in
# separate columns.
# Tracks run over the rows, in the bands clear of the gate, body and bar
# pickups, so the rows need no channels between them.
set y_pair1 2.91
set y_pair2 [expr {$y_pair1 + 8.25}]
set y_latch [expr {$y_pair2 + 8.25}]
set y_load [expr {$y_latch + 8.25}]
set y_set [expr {$y_load + 6.25}]
set y_nor [expr {$y_set + 8.52}]

row {
    dummy1l nmos 4.0 0.5 1 0 0
    m1a nmos 4.0 0.5 8 0 2
    m2a nmos 4.0 0.5 8 0 6
    dummy1r nmos 4.0 0.5 1 0 0
} $y_pair1 -0.45
row {
    dummy2l nmos 4.0 0.5 1 1 0
    m2b nmos 4.0 0.5 8 1 6
    m1b nmos 4.0 0.5 8 1 2
    dummy2r nmos 4.0 0.5 1 1 0
} $y_pair2 0.45
row {
    m9 pmos 2.0 0.13 1 1 0
    m3 nmos 4.0 0.5 4 0 2
    m0 nmos 2.0 0.5 1 1 0
    m4 nmos 4.0 0.5 4 0 2
    m10 pmos 2.0 0.13 1 1 0
} $y_latch 0.5
row {
    m7 pmos 2.0 0.13 1 1 0
    m5 pmos 2.0 0.5 4 1 0
    m6 pmos 2.0 0.5 4 1 4
    m8 pmos 2.0 0.13 1 1 0
} $y_load
# The SR latch sits a micron left of the axis, so that its x and y gate
# columns clear the reset devices' pickups.
row {
    m11 nmos 1.0 0.13 1 0 0
    m13 nmos 1.0 0.13 1 0 0
    m15 nmos 0.5 0.13 1 0 0
    m16 nmos 0.5 0.13 1 0 0
    m19 nmos 0.5 0.13 1 0 0
    m20 nmos 0.5 0.13 1 0 0
} $y_set -1.0
row {
    m12 pmos 0.5 0.13 1 1 0
    m14 pmos 0.5 0.13 1 1 0
    m17 pmos 1.0 0.13 1 1 0
    m18 pmos 0.5 0.13 1 1 0
    m21 pmos 1.0 0.13 1 1 0
    m22 pmos 1.0 0.13 1 1 0
} $y_nor -1.0

# INPUT RESISTORS
# Both lie across below the pair, with their gate ends at the axis.
set y_input -0.8
rppd_across r1 [expr {-0.8 - 15.86}] $y_input 2 15
rppd_across r2 0.8 $y_input 2 15

# PICKUPS MOVED
# Each of these would put its vertical within 0.85 um of another net's.
foreach {pin dx} {
    m1a.s -4.31  m2a.s -4.31  m3.s -2.55  m4.s -4.31
    m5.s -2.55  m6.s -2.55
    dummy1l.s -1.05  dummy1r.s -1.05  dummy2r.g 1.67  m20.s 0.2
} {
    shift_pickup $pin $dx
}
# Bodies move along the ring's right side onto their track.
proc shift_body {pin y} {
    global pickup
    lassign $pickup($pin) x old
    clear_stack $x $old metal1
    stack $x $y metal1 metal4
    set pickup($pin) [list $x $y]
}

# TRACKS
set t_gaten [expr {$y_pair1 + 1.09}]
set t_gatep [expr {$y_pair1 + 2.59}]
set t_vss1 [expr {$y_pair1 + 4.09}]
set t_tail [expr {$y_pair2 - 0.36}]
set t_vss2 [expr {$y_pair2 + 0.39}]
set t_q [expr {$y_pair2 + 1.89}]
set t_p [expr {$y_pair2 + 3.39}]
set t_vss3 [expr {$y_latch - 0.38}]
set t_clk_low [expr {$y_latch + 1.29}]
set t_vdd_low [expr {$y_latch + 4.09}]
set t_x [expr {$y_load - 0.36}]
set t_clk_high [expr {$y_load + 0.34}]
set t_y [expr {$y_load + 1.04}]
set t_vdd_load [expr {$y_load + 2.04}]
set t_vss_set [expr {$y_set + 3.99}]
set t_out [expr {$y_set + 4.69}]
set t_outb [expr {$y_set + 5.39}]
set t_s [expr {$y_set + 6.09}]
set t_mid [expr {$y_set + 6.75}]
set t_vdd_nor [expr {$y_nor - 0.42}]

shift_body m1a.b $t_vss1
shift_body m2a.b $t_vss1
shift_body dummy2l.b $t_vss2

set x_vdd_rail -16.0
set x_vss_rail 16.3
set x_clk_rail -1.0
rail vdd $x_vdd_rail [list $t_vdd_low $t_vdd_load $t_vdd_nor]
rail vss $x_vss_rail [list $t_vss1 $t_vss2 $t_vss3 $t_vss_set]
rail clk $x_clk_rail [list $t_clk_low $t_clk_high]

# input ports on the resistors' outer heads
wire inp [expr {$y_input + 1.0}] 0.3 {r1.n} 1
wire inn [expr {$y_input + 1.0}] 0.3 {r2.p} 1

wire gaten $t_gaten 0.3 {r2.n m2a.g m2b.g}
wire gatep $t_gatep 0.3 {r1.p m1a.g m1b.g}
wire vss/pair1 $t_vss1 0.3 {dummy1l.g dummy1l.d dummy1l.s dummy1l.b m1a.b m2a.b
    dummy1r.g dummy1r.d dummy1r.s dummy1r.b vss.rail0}
wire tail $t_tail 0.3 {m1a.s m2a.s m2b.s m1b.s}
join_pickups m0.d m2b.s
wire vss/pair2 $t_vss2 0.3 {dummy2l.g dummy2l.d dummy2l.s dummy2l.b m2b.b m1b.b
    dummy2r.g dummy2r.d dummy2r.s dummy2r.b vss.rail1} 1
wire q $t_q 0.3 {m2a.d m2b.d m4.s m10.d}
wire p $t_p 0.3 {m1a.d m1b.d m3.s m9.d}
wire vss/latch $t_vss3 0.3 {m3.b m4.b m0.b m0.s vss.rail2}
wire clk/low $t_clk_low 0.3 {m0.g m9.g m10.g clk.rail0} 1
wire vdd/reset $t_vdd_low 0.3 {m9.s m9.b vdd.rail0}
wire x $t_x 0.3 {m3.d m4.g m5.d m7.d m6.g m11.g m12.g}
wire clk/high $t_clk_high 0.3 {m7.g m8.g clk.rail1}
wire y $t_y 0.3 {m4.d m3.g m6.d m8.d m5.g m13.g m14.g}
wire vdd/load $t_vdd_load 0.3 {m7.s m7.b m5.s m5.b m6.s m6.b m8.s m8.b m10.s m10.b vdd.rail1} 1
wire vss/set $t_vss_set 0.3 {m11.s m11.b m13.s m13.b m15.s m15.b m16.s m16.b
    m19.s m19.b m20.s m20.b vss.rail3}
wire out $t_out 0.3 {m15.d m16.d m18.d m20.g m22.g} 1
wire outb $t_outb 0.3 {m16.g m18.g m19.d m20.d m22.d}
wire s $t_s 0.3 {m11.d m12.d m19.g m21.g}
wire r $t_mid 0.3 {m13.d m14.d m15.g m17.g}
wire mid1 $t_mid 0.3 {m17.d m18.s}
wire mid2 $t_mid 0.3 {m21.d m22.s}
wire vdd/nor $t_vdd_nor 0.3 {m12.s m12.b m14.s m14.b m17.s m17.b m18.b
    m21.s m21.b m22.b vdd.rail2}

# MIM CAPS
# C5 and C6 stand over the pair and C8 and C7 over the latch, with the top
# plates of C5 and C8 (p) and of C6 and C7 (q) joined by one TopMetal1 strap
# each. A strap lands through TopVia1 on a Metal5 island that is stacked onto
# the vertical of M3's or M4's source. The bottom plates of C5 and C6 go to
# the vss rail, and those of C8 and C7 to the verticals of the gates.
cmim c5 -16.4 0.4 14 14
cmim c6 1.2 0.4 14 14
cmim c8 -7.6 19.5 5.2 5.2
cmim c7 1.2 19.5 5.2 5.2
rect metal5 -1.2 0.4 1.2 2.4
stack $x_vss_rail 9.0 metal4 metal5

proc strap {x y low high} {
    rect metal6 [expr {$x - 0.82}] $low [expr {$x + 0.82}] $high
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    stack $x $y metal4 metal5
}
set y_island 17.0
strap [lindex $pickup(m3.s) 0] $y_island 8.0 21.0
strap [lindex $pickup(m4.s) 0] $y_island 8.0 21.0

# gate plates, each on a tab stacked above its gate pickup
set y_tab 16.8
foreach {pin cap} {m2b.g c8 m1b.g c7} {
    lassign $pickup($pin) gx gy
    stack $gx $y_tab metal4 metal5
    rect metal4 [expr {$gx - 0.3}] [expr {$gy - 0.3}] [expr {$gx + 0.3}] [expr {$y_tab + 0.3}]
    lappend verticals $owner($pin) $gx [expr {$gy - 0.5}] [expr {$y_tab + 0.5}]
    lassign [bbox $cap] cx1 cy1 cx2 cy2
    rect metal5 [expr {min($gx - 1.0, $cx1)}] [expr {$y_tab - 0.5}] [expr {max($gx + 1.0, $cx1 + 0.7)}] [expr {$y_tab + 0.5}]
    rect metal5 [expr {min($gx + 1.0, $cx1)}] [expr {$y_tab - 0.5}] [expr {$cx1 + 0.7}] [expr {$cy1 + 0.1}]
}

check_tracks
finish
