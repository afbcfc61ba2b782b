source [file join [file dirname [info script]] eye_count.tcl]

namespace eval bathtub {
    variable phases 48  ;# per bit period
}

# Complementary error function, with a fractional error below 1.2e-7
# everywhere (Chebyshev fit of Numerical Recipes, section 6.2).
proc bathtub::erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set series [expr {-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587
        + $t * (-0.82215223 + $t * 0.17087277))))))))}]
    set value [expr {$t * exp($series)}]
    return [expr {$x >= 0 ? $value : 2.0 - $value}]
}

# Probability that Gaussian noise of sigma takes a sample of the given
# margin (positive when on the right side) across zero
proc bathtub::error_probability {margin sigma} {
    expr {0.5 * [erfc [expr {$margin / ($sigma * sqrt(2.0))}]]}
}

# Mean error probability of the bits at one set of samples
proc bathtub::ber {samples expected sigma} {
    if {!([string is double -strict $sigma] && $sigma > 0)} {
        error "bathtub: the noise sigma must be a positive number, not '$sigma'"
    }
    if {[llength $samples] != [llength $expected] || [llength $samples] == 0} {
        error "bathtub: [llength $samples] samples for [llength $expected] bits"
    }
    set sum 0.0
    foreach value $samples bit $expected {
        set margin [expr {$bit ? $value : -$value}]
        set sum [expr {$sum + [error_probability $margin $sigma]}]
    }
    expr {$sum / [llength $samples]}
}

# Bit error ratio over one bit period centred on a sampling phase:
# a list of {phase ber}, phase relative to the centre
proc bathtub::curve {times values first period count offset centre sigma} {
    variable phases
    set expected [lrange [prbs7::sequence [expr {$offset + $count}]] $offset end]
    set curve {}
    for {set step [expr {-$phases / 2}]} {$step <= $phases / 2} {incr step} {
        set phase [expr {$period * $step / $phases}]
        set instants {}
        for {set index 0} {$index < $count} {incr index} {
            lappend instants [expr {$first + $index * $period + $centre + $phase}]
        }
        lappend curve [list $phase [ber [eye::sample $times $values $instants] $expected $sigma]]
    }
    return $curve
}

# Width of the phases around the centre whose ratio stays at or below target
proc bathtub::width {curve target} {
    set centre [expr {[llength $curve] / 2}]
    if {[lindex $curve $centre 1] > $target} {
        return 0.0
    }
    set low $centre
    while {$low > 0 && [lindex $curve [expr {$low - 1}] 1] <= $target} {incr low -1}
    set high $centre
    while {$high < [llength $curve] - 1 && [lindex $curve [expr {$high + 1}] 1] <= $target} {incr high}
    expr {[lindex $curve $high 0] - [lindex $curve $low 0]}
}
