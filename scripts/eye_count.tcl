#!/usr/bin/env tclsh
# The file holds two columns, time and outp - outn, as ngspice's wrdata writes them.

source [file join [file dirname [info script]] prbs7.tcl]
source [file join [file dirname [info script]] trace.tcl]

namespace eval eye {}

proc eye::read_trace {path} {
    trace::read $path eye_count
}

# Linear interpolation, with a cursor so that rising times cost one pass
proc eye::sample {times values instants} {
    set found {}
    set last [expr {[llength $times] - 1}]
    set cursor 0
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "eye_count: the trace does not reach [format %.4g $instant] s"
        }
        while {$cursor < $last - 1 && [lindex $times [expr {$cursor + 1}]] < $instant} {
            incr cursor
        }
        set t0 [lindex $times $cursor]
        set t1 [lindex $times [expr {$cursor + 1}]]
        set v0 [lindex $values $cursor]
        set v1 [lindex $values [expr {$cursor + 1}]]
        lappend found [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0) : $v0}]
    }
    return $found
}

# Margins of zeros and ones at one sampling phase: {errors zero_margin one_margin}
proc eye::judge {samples expected} {
    set errors 0
    set zero inf
    set one inf
    foreach value $samples bit $expected {
        if {$bit} {
            set one [expr {min($one, $value)}]
            if {$value <= 0} {incr errors}
        } else {
            set zero [expr {min($zero, -$value)}]
            if {$value >= 0} {incr errors}
        }
    }
    return [list $errors $zero $one]
}

# The sampling phase is the one with the fewest errors and then the widest eye,
# searched over two bit periods after each bit's start, since the chain's delay
# is not known here.
proc eye::count {times values first period count offset {phases 32}} {
    set expected [lrange [prbs7::sequence [expr {$offset + $count}]] $offset end]
    set best {}
    for {set step 0} {$step < $phases} {incr step} {
        set phase [expr {2.0 * $period * $step / $phases}]
        set instants {}
        for {set index 0} {$index < $count} {incr index} {
            lappend instants [expr {$first + $index * $period + $phase}]
        }
        lassign [judge [sample $times $values $instants] $expected] errors zero one
        set opening [expr {min($zero, $one)}]
        if {$best eq "" || $errors < [lindex $best 0]
                || ($errors == [lindex $best 0] && $opening > [lindex $best 1])} {
            set best [list $errors $opening $zero $one $phase]
        }
    }
    return [concat [lindex $best 0] [lrange $best 2 end]]
}

# A burst after the first is given as NAME FIRST BIT BITS OFFSET, and its
# figures carry the name before their unit.
proc eye::report {times values first period count offset name} {
    foreach value [list $first $period $count $offset] {
        if {![string is double -strict $value]} {
            error "eye_count: '$value' is not a number"
        }
    }
    if {$name ne "" && ![regexp {^[a-z0-9]+$} $name]} {
        error "eye_count: '$name' is not a burst name"
    }
    lassign [count $times $values $first $period $count $offset] errors zero one phase
    set tag [expr {$name eq "" ? "" : "_$name"}]
    return [list \
        "bit_errors$tag = $errors" \
        [format "zero_margin${tag}_mv = %.4f" [expr {$zero * 1e3}]] \
        [format "one_margin${tag}_mv = %.4f" [expr {$one * 1e3}]] \
        [format "sample_phase${tag}_ps = %.1f" [expr {$phase * 1e12}]]]
}

if {[info exists argv0] && [file tail $argv0] eq "eye_count.tcl"} {
    if {[llength $argv] < 5 || ([llength $argv] - 5) % 5 != 0} {
        puts stderr "usage: eye_count.tcl FILE FIRST_BIT BIT BITS OFFSET \[NAME FIRST_BIT BIT BITS OFFSET\]..."
        exit 2
    }
    set bursts [list [concat [lrange $argv 1 4] {""}]]
    foreach {name first period count offset} [lrange $argv 5 end] {
        lappend bursts [list $first $period $count $offset $name]
    }
    if {[catch {
        lassign [eye::read_trace [lindex $argv 0]] times values
        set lines {}
        foreach burst $bursts {
            lappend lines {*}[eye::report $times $values {*}$burst]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [join $lines \n]
}
