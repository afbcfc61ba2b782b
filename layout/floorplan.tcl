# Run by `make floorplan` as: magic -dnull -noconsole -rcfile <kit magicrc> layout/floorplan.tcl
file mkdir build/layout/floorplan
cd build/layout/floorplan
foreach stale [glob -nocomplain *.mag] { file delete $stale }
drc off
snap internal

# BLOCKS
# Each drawn block is read from its own GDS and left as it was drawn.
gds readonly true
foreach cell {core reflp bias caldac postamp outbuf comp} {
    gds read ../$cell.gds
}
load florga -silent

# PLACEMENT
# Lower left corner of each block's box, in microns, in the order of the
# signal: the core with the reference and bias beside it, then pa1, pa2,
# the buffer and the comparator.
set placement {
    xcore   core    0 0
    xreflp  reflp   0 0
    xbias   bias    0 0
    xdac    caldac  0 0
    xpa1    postamp 0 0
    xpa2    postamp 0 0
    xbuf    outbuf  0 0
    xcomp   comp    0 0
}

foreach {instance cell x y} $placement {
    box values 0 0 0 0
    getcell $cell
    identify $instance
    move to ${x}um ${y}um
    select clear
}

# WIRING
# Each net between blocks is estimated as the half perimeter of the box
# around its ports, at 0.1 fF per micron for a 0.5 um Metal3 or Metal4
# wire with a neighbour on each side.
set nets {
    vrgc   {xcore/vrgc xreflp/in}
    vref   {xreflp/out xcore/vref}
    s2dp   {xcore/s2dp xpa1/inp xdac/outp}
    s2dn   {xcore/s2dn xpa1/inn xdac/outn}
    pa1p   {xpa1/outp xpa2/inp}
    pa1n   {xpa1/outn xpa2/inn}
    pa2p   {xpa2/outp xbuf/inp}
    pa2n   {xpa2/outn xbuf/inn}
    outp   {xbuf/outp xcomp/inn}
    outn   {xbuf/outn xcomp/inp}
    nbias  {xbias/nbias xcore/nbias xpa1/nbias xpa2/nbias xbuf/nbias}
    pbias  {xbias/pbias xdac/pbias}
    pshift {xbias/pshift xcore/pshift}
}

proc port_at {pin} {
    goto $pin
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

puts "FLOORPLAN"
foreach {instance cell x y} $placement {
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    select clear
    puts [format "block %-7s %-8s %8.2f %8.2f %8.2f %8.2f" $instance $cell $x1 $y1 $x2 $y2]
}
foreach {net pins} $nets {
    set xs {}
    set ys {}
    foreach pin $pins {
        lassign [port_at $pin] px py
        lappend xs $px
        lappend ys $py
    }
    set length [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] \
        + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    puts [format "net %-7s %8.1f um %6.1f fF" $net $length [expr {0.1 * $length}]]
}
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "box %.2f by %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]

gds write ../floorplan.gds
quit -noprompt
