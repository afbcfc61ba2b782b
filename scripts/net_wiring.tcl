#!/usr/bin/env tclsh
# Sums the extracted wiring capacitance on each net: every capacitor of the
# netlist counts once for each of its two nets, to ground or to another net.

namespace eval wiring {}

proc wiring::value {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnua]?)$} $text -> number unit] && [string is double -strict $number]} {
        if {$unit eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * $scale([string tolower $unit])}]
    }
    error "net_wiring: cannot read capacitance '$text'"
}

# dict net -> farads, from the capacitor lines of an extracted netlist
proc wiring::sum {lines} {
    set total [dict create]
    foreach line $lines {
        if {![regexp {^[Cc]} $line]} continue
        if {[llength $line] != 4} {
            error "net_wiring: cannot read capacitor line '$line'"
        }
        lassign $line name first second text
        set farads [wiring::value $text]
        foreach net [list $first $second] {
            if {![dict exists $total $net]} {
                dict set total $net 0.0
            }
            dict set total $net [expr {[dict get $total $net] + $farads}]
        }
    }
    return $total
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: net_wiring.tcl NETLIST NET..."
        exit 2
    }
    if {[catch {
        set file [open [lindex $argv 0]]
        set total [wiring::sum [split [read $file] \n]]
        close $file
        foreach net [lrange $argv 1 end] {
            if {![dict exists $total $net]} {
                error "net_wiring: no capacitor on net $net"
            }
            puts [format "%s = %.1f fF" $net [expr {[dict get $total $net] * 1e15}]]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
