source layout/draw.tcl
begin caldac

set gap 3.0

# Each entry is name and fingers; every device of a row has one type, size
# and orientation.
proc row {devices type y w l flip {x 1.5}} {
    foreach {name fingers} $devices {
        set bb [mos $name $type $x $y $w $l $fingers $flip]
        if {$fingers == 1 && $l < 0.2} {
            widen_gate_contact $name $y
        }
        set x [next $bb]
    }
    return [lindex $bb 2]
}

# UNIT ARRAY
# Two rows of 2 um by 1 um fingers, the second the first turned about the
# array's centre, so that each bit's halves and the pref diode's are
# common-centroid. Shorted dummies close both rows, and a dummy row runs
# below and above. Drains meet in the middle channel with pref.
set lower_array {d_ll 2 ms5a 16 ms4a 8 ms3a 4 ms2a 2 ms1a 1 ms0 1 m3a 4 d_lr 2}
set upper_array {d_ul 2 m3b 4 msh 1 ms1b 1 ms2b 2 ms3b 4 ms4b 8 ms5b 16 d_ur 2}
set row_pitch 6.0
set upper_x 2.0
set inv_offset 1.0
set pitch 1.3

row {dummy_low 72} pmos 0 2.0 1.0 0

set ch0 [expr {$row_pitch - 0.2}]
set s1 [expr {$ch0 + 2.6}]
set right [row $lower_array pmos $s1 2.0 1.0 0]

set ch1_first [expr {$s1 + 6.0}]
set ch1_nets {pref/a sb0/a sb1/a sb2/a sb3/a sb4/a sb5/a sbh/a}
set s2 [expr {$ch1_first + [llength $ch1_nets] * $pitch + 1.5}]
row $upper_array pmos $s2 2.0 1.0 1 $upper_x

set ch2 [expr {$s2 + 6.3}]
set dh [expr {$ch2 + 2.6}]
row {dummy_high 72} pmos $dh 2.0 1.0 1

# STEERING
# Each bit's pair, and the half-step unit with its dump, sources down to the
# bit's own track and drains up to the outputs. The switches are in triode,
# so every sb node loads an output, and each pair stands at or near the span
# of its bit's drains in the array, where its bridge drops to the array's track.
set ch2b_first [expr {$dh + 6.3}]
set ch2b_nets {sb0/b sb1/b sb2/b sb3/b sb4/b sb5/b sbh/b}
set steer [expr {$ch2b_first + [llength $ch2b_nets] * $pitch + 1.2}]
set x 1.5
foreach {name w l} {
    mph 0.5 0.5  mdh 0.5 0.5  mp5 2.0 0.13  mn5 2.0 0.13  mp1 0.5 0.5  mn1 0.5 0.5
    mp4 1.0 0.13  mn4 1.0 0.13  mp3 0.5 0.13  mn3 0.5 0.13  mp2 0.5 0.25  mn2 0.5 0.25
    mp0 0.5 0.5  mn0 0.5 0.5
} {
    if {[string match mp* $name]} {
        set pair_x([string range $name 2 end]) $x
    }
    set bb [mos $name pmos $x $steer $w $l 1 0]
    if {$l < 0.2} { widen_gate_contact $name $steer }
    set x [next $bb]
}

# INVERTERS AND PREF MIRROR
# Each bit's inverter stands over its own switch pair, set off by inv_offset
# so that its verticals pass beside the switches' gate verticals. The code
# and codeb nets of all bits then share two tracks of the channel, each bit
# on its own stretch.
set ch3_first [expr {$steer + 6.0}]
set ch3_count 8
set top_row [expr {$ch3_first + $ch3_count * $pitch + 2.0 + 1.2}]
set x 0
foreach bit {h 5 1 4 3 2 0} {
    set x [expr {max($x, $pair_x($bit) + $inv_offset)}]
    set bb [mos mi$bit pmos $x $top_row 1.0 0.13 1 1]
    widen_gate_contact mi$bit $top_row
    set x [next $bb]
    set bb [mos mj$bit nmos $x $top_row 0.5 0.13 1 1]
    widen_gate_contact mj$bit $top_row
    set x [next $bb]
}
set x [next [mos m0 pmos $x $top_row 2.56 0.5 1 1]]
set x [next [mos m1 nmos $x $top_row 2.0 2.0 1 1]]
mos m2 nmos $x $top_row 2.0 2.0 1 1
select top cell
set right [lindex [box values] 2]
select clear
set ch4 [expr {$top_row + 6.0}]

# A bridge over rows: a Metal5 vertical at x from the track at low to the
# track at high, where each track's net lands through a Metal4 pad.
proc bridge_over {name x low high} {
    global pickup
    set pickup($name.low) [list $x $low]
    set pickup($name.high) [list $x $high]
    rect metal5 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
    stack $x $low metal4 metal5
    stack $x $high metal4 metal5
}

# CHANNELS
proc pins {names terminals} {
    set list {}
    foreach name $names {
        foreach terminal $terminals {
            lappend list $name.$terminal
        }
    }
    return $list
}

set lower_units {ms5a ms4a ms3a ms2a ms1a ms0 m3a}
set upper_units {m3b msh ms1b ms2b ms3b ms4b ms5b}
set steering {mp0 mn0 mp1 mn1 mp2 mn2 mp3 mn3 mp4 mn4 mp5 mn5 mph mdh}

set ch0_nets [list \
    vdd/a 0.8 1 [concat [pins {dummy_low d_ll d_lr} {d g s b}] [pins $lower_units {s b}] bridge_vdd1.low]]
channel $ch0_nets $ch0 $pitch

set ch1_nets [list \
    sb5/a  0.5 0 {ms5a.d ms5b.d bridge_sb5.low} \
    sb4/a  0.5 0 {ms4a.d ms4b.d bridge_sb4.low} \
    sb3/a  0.5 0 {ms3a.d ms3b.d bridge_sb3.low} \
    pref/a 0.5 0 [concat [pins [concat $lower_units $upper_units] g] m3a.d m3b.d bridge_pref.low] \
    sb2/a  0.5 0 {ms2a.d ms2b.d bridge_sb2.low} \
    sb1/a  0.5 0 {ms1a.d ms1b.d bridge_sb1.low} \
    sb0/a  0.5 0 {ms0.d bridge_sb0.low} \
    sbh/a  0.5 0 {msh.d bridge_sbh.low}]
channel $ch1_nets $ch1_first $pitch

set ch2_nets [list \
    vdd/b 0.8 1 [concat [pins {dummy_high d_ul d_ur} {d g s b}] [pins $upper_units {s b}] \
        [pins $steering b] bridge_vdd1.high bridge_vdd2.low]]
channel $ch2_nets $ch2 $pitch

set ch2b_nets {}
foreach bit {0 1 2 3 4 5} {
    lappend ch2b_nets sb$bit/b 0.5 0 [list mp$bit.s mn$bit.s bridge_sb$bit.high]
}
lappend ch2b_nets sbh/b 0.5 0 {mph.s mdh.s bridge_sbh.high}
channel $ch2b_nets $ch2b_first $pitch

set ch3_nets [list \
    outp  0.5 1 {mp0.d mp1.d mp2.d mp3.d mp4.d mp5.d mph.d} \
    outn  0.5 1 {mn0.d mn1.d mn2.d mn3.d mn4.d mn5.d} \
    vss/a 0.8 1 {mdh.d bridge_vss.low}]
foreach bit {0 1 2 3 4 5} {
    lappend ch3_nets code\[$bit\] 0.5 1 [list mn$bit.g mi$bit.g mj$bit.g]
    lappend ch3_nets codeb$bit 0.5 0 [list mp$bit.g mi$bit.d mj$bit.d]
}
lappend ch3_nets half 0.5 1 {mdh.g mih.g mjh.g} halfb 0.5 0 {mph.g mih.d mjh.d}
lappend ch3_nets nref 0.5 0 {m0.d m1.d m1.g m2.g} pbias 0.5 1 {m0.g} pref/b 0.5 0 {m2.d bridge_pref.high}
set ch3_levels {outp 0 0 {} outn 0 0 {} vss/a 0 0 {} codes 0 0 {} codebs 0 0 {}
    nref 0 0 {} pbias 0 0 {} pref/b 0 0 {}}
channel $ch3_levels $ch3_first $pitch {outp outn}
foreach bit {0 1 2 3 4 5} {
    set track(code\[$bit\]) $track(codes)
    set track(codeb$bit) $track(codebs)
}
set track(half) $track(codes)
set track(halfb) $track(codebs)

set ch4_nets [list \
    vdd/c 0.8 1 [concat [pins {mi0 mi1 mi2 mi3 mi4 mi5 mih m0} {s b}] bridge_vdd2.high] \
    vss/b 0.8 1 [concat [pins {mj0 mj1 mj2 mj3 mj4 mj5 mjh m1 m2} {s b}] bridge_vss.high]]
channel $ch4_nets $ch4 $pitch

# BRIDGES
# Supplies and pref at the right end, beyond every row. Each sb bridge is a
# Metal5 vertical at its pair's source pickup, over the upper rows, so that
# the node stays short.
set x [expr {$right + 2.0}]
foreach {name low high} {vdd1 vdd/a vdd/b vdd2 vdd/b vdd/c vss vss/a vss/b pref pref/a pref/b} {
    bridge bridge_$name $x $track($low) $track($high)
    set x [expr {$x + 1.0}]
}
foreach {name switch} {sb0 mp0 sb1 mp1 sb2 mp2 sb3 mp3 sb4 mp4 sb5 mp5 sbh mph} {
    bridge_over bridge_$name [lindex $pickup($switch.s) 0] $track($name/a) $track($name/b)
}

# Via pads of one track closer than a vertical's spacing are filled to the
# pads' height, which leaves no notch in the track.
proc fill_pads {nets} {
    global pickup track
    foreach {name wire port pins} $nets {
        set y $track($name)
        set xs [lsort -real [lmap pin $pins {lindex $pickup($pin) 0}]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a > 0.01 && $b - $a < 0.85} {
                rect metal3 [expr {$a - 0.3}] [expr {$y - 0.3}] [expr {$b + 0.3}] [expr {$y + 0.3}]
            }
        }
    }
}

foreach nets [list $ch0_nets $ch1_nets $ch2_nets $ch2b_nets $ch3_nets $ch4_nets] {
    route $nets
    fill_pads $nets
}

# Tracks of different nets that share a height must keep apart.
foreach {a alow ahigh ay} $tracks {
    foreach {b blow bhigh by} $tracks {
        if {$a ne $b && abs($ay - $by) < 0.01 && $alow < $bhigh + 0.5 && $blow < $ahigh + 0.5} {
            lappend clashes "tracks $a and $b overlap at y $ay"
        }
    }
}

finish
