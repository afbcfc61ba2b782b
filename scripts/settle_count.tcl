#!/usr/bin/env tclsh
# The final value is the mean over the last window. The trace must also hold
# that value to a fifth of the tolerance over the window before, or the run
# was too short to tell where it settles.

source [file join [file dirname [info script]] trace.tcl]

namespace eval settle {}

# Time-weighted mean over [from, to], trapezoidal
proc settle::mean {times values from to} {
    set area 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $from || $t0 >= $to || $t1 <= $t0} continue
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        set span [expr {$span + $b - $a}]
    }
    if {$span <= 0} {
        error "settle_count: no samples between [format %.4g $from] and [format %.4g $to] s"
    }
    return [expr {$area / $span}]
}

# {settle_time final drift}: the last instant at which the trace is a tolerance
# away from its final value, interpolated between samples
proc settle::time {times values tolerance window} {
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$end - $start < 2 * $window} {
        error "settle_count: the trace is shorter than two windows"
    }
    set final [mean $times $values [expr {$end - $window}] $end]
    set before [mean $times $values [expr {$end - 2 * $window}] [expr {$end - $window}]]
    set drift [expr {abs($final - $before)}]
    if {$drift > $tolerance / 5.0} {
        error "settle_count: the trace still moves [format %.3g $drift] V over its last window"
    }
    set settled $start
    set index [expr {[llength $times] - 1}]
    while {$index > 0} {
        set error0 [expr {abs([lindex $values [expr {$index - 1}]] - $final)}]
        set error1 [expr {abs([lindex $values $index] - $final)}]
        if {$error1 > $tolerance} {
            set settled [lindex $times $index]
            break
        }
        if {$error0 > $tolerance} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            set settled [expr {$t0 + ($t1 - $t0) * ($error0 - $tolerance) / ($error0 - $error1)}]
            break
        }
        incr index -1
    }
    return [list [expr {$settled - $start}] $final $drift]
}

if {[info exists argv0] && [file tail $argv0] eq "settle_count.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: settle_count.tcl FILE TOLERANCE PERIOD WINDOW"
        exit 2
    }
    lassign $argv path tolerance period window
    if {[catch {
        foreach value [list $tolerance $period $window] {
            if {![string is double -strict $value] || $value <= 0} {
                error "settle_count: '$value' is not a positive number"
            }
        }
        lassign [trace::read $path settle_count] times values
        lassign [settle::time $times $values $tolerance $window] settled final drift
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "settle_cycles = %.3f" [expr {$settled / $period}]]
    puts [format "final_v = %.6f" $final]
    puts [format "drift_mv = %.5f" [expr {$drift * 1e3}]]
}
