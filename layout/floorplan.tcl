# Run by `make floorplan` as: magic -dnull -noconsole -rcfile <kit magicrc> layout/floorplan.tcl
file mkdir build/layout/floorplan
cd build/layout/floorplan
foreach stale [glob -nocomplain *.mag] { file delete $stale }
drc off
snap internal

# PLACEMENT
# Lower left corner of each block's box in microns, and its orientation (0 as
# drawn, 1 mirrored left to right, 2 turned a quarter clockwise), so that the
# ports that meet face each other. The core sits beside the reference, whose
# input meets vrgc, and the chain runs back under them. The DAC stands under
# pa1 and shares the core's outputs with the equaliser, which stands beside
# the DAC under pa1's inputs, mirrored so that its pair faces them. The
# buffer (mirrored) and the comparator stand under pa2, beside the bias cell.
set placement {
    xreflp  reflp   0.0    122.1 0
    xcore   core    125.8  122.1 0
    xpa1    postamp 126.5  82.7  0
    xpa2    postamp 19.5   82.7  1
    xbias   bias    0.0    0.0   0
    xcomp   comp    67.4   0.0   2
    xbuf    outbuf  9.89   38.6  1
    xeq     eq      65.08  39.0  1
    xdac    caldac  122.9  0.0   0
}

# NETS BETWEEN BLOCKS
set nets {
    vrgc   {xcore/vrgc xreflp/in}
    vref   {xreflp/out xcore/vref}
    s2dp   {xcore/outp xeq/inp xdac/outp}
    s2dn   {xcore/outn xeq/inn xdac/outn}
    eqp    {xeq/outp xpa1/inp}
    eqn    {xeq/outn xpa1/inn}
    pa1p   {xpa1/outp xpa2/inp}
    pa1n   {xpa1/outn xpa2/inn}
    pa2p   {xpa2/outp xbuf/inp}
    pa2n   {xpa2/outn xbuf/inn}
    outp   {xbuf/outp xcomp/inn}
    outn   {xbuf/outn xcomp/inp}
    nbias  {xbias/nbias xcore/nbias xeq/nbias xpa1/nbias xpa2/nbias xbuf/nbias}
    pbias  {xbias/pbias xdac/pbias}
    pshift {xbias/pshift xcore/pbias}
}

# BLOCKS
# Each drawn block is read from its own GDS, and the extent of each port's
# net inside it is taken from its own layout, since a wire between blocks can
# meet the net anywhere along its track.
gds readonly true
foreach {instance cell x y orient} $placement {
    set cell_of($instance) $cell
}
foreach cell [lsort -unique [lmap {instance cell x y orient} $placement {set cell}]] {
    gds read ../$cell.gds
}

foreach {net pins} $nets {
    foreach pin $pins {
        lassign [split $pin /] instance port
        set cell $cell_of($instance)
        if {[info exists extent($cell/$port)]} continue
        load $cell
        select clear
        if {[catch {goto $port}]} {
            puts stderr "floorplan: $cell has no port $port"
            quit -noprompt
        }
        select net
        set extent($cell/$port) [select bbox]
        select clear
    }
}
foreach {instance cell x y orient} $placement {
    load $cell
    select top cell
    set box($cell) [box values]
}

load florga -silent
foreach {instance cell x y orient} $placement {
    box values 0 0 0 0
    getcell $cell
    identify $instance
    if {$orient == 1} { sideways }
    if {$orient == 2} { clockwise 90 }
    move to ${x}um ${y}um
    select clear
}

# A port's extent in the front end, from its extent in the block
proc placed {instance port} {
    global placement extent box
    foreach {name cell x y orient} $placement {
        if {$name eq $instance} break
    }
    lassign $box($cell) bx1 by1 bx2 by2
    lassign $extent($cell/$port) px1 py1 px2 py2
    switch -- $orient {
        0 { return [list [expr {$x + $px1 - $bx1}] [expr {$y + $py1 - $by1}] \
                [expr {$x + $px2 - $bx1}] [expr {$y + $py2 - $by1}]] }
        1 { return [list [expr {$x + $bx2 - $px2}] [expr {$y + $py1 - $by1}] \
                [expr {$x + $bx2 - $px1}] [expr {$y + $py2 - $by1}]] }
        2 { return [list [expr {$x + $py1 - $by1}] [expr {$y + $bx2 - $px2}] \
                [expr {$x + $py2 - $by1}] [expr {$y + $bx2 - $px1}]] }
    }
}

# WIRING
# Each net's length is the half perimeter of the smallest box that touches
# every port's extent, at 0.1 fF per micron for a 0.5 um Metal3 or Metal4
# wire with a neighbour on each side.
puts "FLOORPLAN"
foreach {instance cell x y orient} $placement {
    lassign $box($cell) bx1 by1 bx2 by2
    set width [expr {$bx2 - $bx1}]
    set height [expr {$by2 - $by1}]
    if {$orient == 2} { lassign [list $height $width] width height }
    puts [format "block %-7s %-8s x %7.2f to %7.2f  y %7.2f to %7.2f  %s" $instance $cell \
        $x [expr {$x + $width}] $y [expr {$y + $height}] [lindex {"" mirrored turned} $orient]]
}
foreach {net pins} $nets {
    set lefts {}
    set rights {}
    set bottoms {}
    set tops {}
    foreach pin $pins {
        lassign [placed {*}[split $pin /]] x1 y1 x2 y2
        lappend lefts $x1
        lappend bottoms $y1
        lappend rights $x2
        lappend tops $y2
    }
    set length [expr {max(0, [tcl::mathfunc::max {*}$lefts] - [tcl::mathfunc::min {*}$rights]) \
        + max(0, [tcl::mathfunc::max {*}$bottoms] - [tcl::mathfunc::min {*}$tops])}]
    puts [format "net %-7s %6.1f um %5.1f fF" $net $length [expr {0.1 * $length}]]
}
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "box %.1f by %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]

gds write ../floorplan.gds
quit -noprompt
