#!/usr/bin/env tclsh

source [file join [file dirname [info script]] eye_count.tcl]

namespace eval eye_open {
    variable phases 48    ;# per bit period
    variable latencies 3  ;# whole bits of chain delay searched
}

# Opening and swing at one set of samples: {opening swing}
proc eye_open::judge {samples expected} {
    set lowest_one inf
    set highest_zero -inf
    set ones 0.0
    set zeros 0.0
    set count_ones 0
    foreach value $samples bit $expected {
        if {$bit} {
            set lowest_one [expr {min($lowest_one, $value)}]
            set ones [expr {$ones + $value}]
            incr count_ones
        } else {
            set highest_zero [expr {max($highest_zero, $value)}]
            set zeros [expr {$zeros + $value}]
        }
    }
    set count_zeros [expr {[llength $expected] - $count_ones}]
    if {$count_ones == 0 || $count_zeros == 0} {
        error "eye_open: the burst needs ones and zeros"
    }
    set opening [expr {2 * min($lowest_one, -$highest_zero)}]
    set swing [expr {$ones / $count_ones - $zeros / $count_zeros}]
    list $opening $swing
}

# Best phase over one bit period, at each whole-bit latency, among the phases
# where the ones sit above the zeros on average: {percent opening swing phase}
proc eye_open::measure {times values first period count offset} {
    variable phases
    variable latencies
    set expected [lrange [prbs7::sequence [expr {$offset + $count}]] $offset end]
    set best {}
    for {set step 0} {$step < $phases * $latencies} {incr step} {
        set phase [expr {$period * $step / $phases}]
        set instants {}
        for {set index 0} {$index < $count} {incr index} {
            lappend instants [expr {$first + $index * $period + $phase}]
        }
        lassign [judge [eye::sample $times $values $instants] $expected] opening swing
        if {$swing <= 0} continue
        set percent [expr {100 * $opening / $swing}]
        if {$best eq "" || $percent > [lindex $best 0]} {
            set best [list $percent $opening $swing $phase]
        }
    }
    if {$best eq ""} {
        error "eye_open: the output does not follow the burst"
    }
    return $best
}

# Index of the least open of several results of measure, the first on a tie.
proc eye_open::worst {results} {
    if {![llength $results]} {
        error "eye_open: no eye to compare"
    }
    set worst 0
    for {set index 1} {$index < [llength $results]} {incr index} {
        if {[lindex $results $index 0] < [lindex $results $worst 0]} {
            set worst $index
        }
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq "eye_open.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: eye_open.tcl FILE FIRST_BIT BIT BITS OFFSET"
        exit 2
    }
    lassign $argv path first period count offset
    if {[catch {
        foreach value [list $first $period $count $offset] {
            if {![string is double -strict $value]} {
                error "eye_open: '$value' is not a number"
            }
        }
        lassign [trace::read $path eye_open] times values
        lassign [eye_open::measure $times $values $first $period $count $offset] percent opening swing phase
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "eye_open_pct = %.2f" $percent]
    puts [format "eye_opening_mv = %.4f" [expr {$opening * 1e3}]]
    puts [format "eye_swing_mv = %.4f" [expr {$swing * 1e3}]]
    puts [format "eye_phase_ps = %.1f" [expr {$phase * 1e12}]]
}
