#!/usr/bin/env tclsh

namespace eval noise {}

# Vector names and first values of an ascii raw file
proc noise::read {path} {
    if {![file readable $path]} {
        error "noise_share: no raw file $path"
    }
    set stream [open $path r]
    set lines [split [::read $stream] "\n"]
    close $stream
    set count -1
    set section header
    set names {}
    set values {}
    foreach line $lines {
        switch -- $section {
            header {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
                if {[string match "Variables:*" $line]} {set section variables}
            }
            variables {
                if {[string match "Values:*" $line]} {
                    set section values
                    continue
                }
                # names hold spaces, so the fields are split at tabs
                set fields [split [string trim $line "\t "] "\t"]
                if {[llength $fields] != 3} {
                    error "noise_share: garbled variable line in $path: $line"
                }
                set name [lindex $fields 1]
                regexp {^[vi]\((.*)\)$} $name -> name
                lappend names $name
            }
            values {
                set words [regexp -all -inline {\S+} $line]
                if {[llength $words] == 0} continue
                set value [lindex $words end]
                if {![string is double -strict $value]} {
                    error "noise_share: garbled value in $path: $line"
                }
                lappend values $value
                if {[llength $values] == [llength $names]} break
            }
        }
    }
    if {$count < 1 || [llength $names] != $count || [llength $values] != $count} {
        error "noise_share: $path holds no complete noise summary"
    }
    return [list $names $values]
}

# {name percent} pairs, largest first, for every device total
# ngspice writes each device's integrated noise as onoise_total_<device> and its
# parts (flicker, body, ...) with a further _<part> on that name, so a name whose
# stem is another device's is a part and is skipped.
proc noise::shares {names values} {
    set prefix onoise_total_
    set total ""
    array set noise {}
    foreach name $names value $values {
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[string match ${prefix}* $name]} {
            set noise([string range $name [string length $prefix] end]) $value
        }
    }
    if {$total eq "" || $total <= 0} {
        error "noise_share: no positive onoise_total"
    }
    set ranked {}
    foreach device [array names noise] {
        set part 0
        set stem $device
        while {[set cut [string last _ $stem]] > 0} {
            set stem [string range $stem 0 [expr {$cut - 1}]]
            if {[info exists noise($stem)]} {
                set part 1
                break
            }
        }
        if {$part} continue
        lappend ranked [list [noise::instance $device] [expr {100.0 * ($noise($device) / $total) ** 2}]]
    }
    if {[llength $ranked] == 0} {
        error "noise_share: no device noise in the summary"
    }
    return [lsort -real -decreasing -index 1 $ranked]
}

# Summed percent of the ranked devices whose path starts with prefix
proc noise::group {ranked prefix} {
    set sum 0.0
    foreach entry $ranked {
        if {[string match ${prefix}* [lindex $entry 0]]} {
            set sum [expr {$sum + [lindex $entry 1]}]
        }
    }
    return $sum
}

# Instance path of an ngspice device name (n.xdut.xm1.nsg13_lv_nmos to xdut.xm1)
proc noise::instance {device} {
    if {[regexp {^[a-z]\.(.+)\.[^.]+$} $device -> path]} {
        return $path
    }
    return $device
}

if {[info exists argv0] && [file tail $argv0] eq "noise_share.tcl"} {
    set groups [lrange $argv 2 end]
    if {[llength $argv] < 2 || ![string is integer -strict [lindex $argv 1]] || [lindex $argv 1] < 1
            || [lsearch -not -regexp $groups {^\w+=\S+$}] >= 0} {
        puts stderr {usage: noise_share.tcl RAW_FILE COUNT [GROUP=PREFIX ...]}
        exit 2
    }
    lassign $argv path count
    if {[catch {
        lassign [noise::read $path] names values
        set ranked [noise::shares $names $values]
    } message]} {
        puts stderr $message
        exit 1
    }
    set sum 0.0
    foreach entry $ranked {
        set sum [expr {$sum + [lindex $entry 1]}]
    }
    set index 0
    foreach entry [lrange $ranked 0 [expr {$count - 1}]] {
        incr index
        lassign $entry device percent
        puts "noise_device$index $device"
        puts [format "noise_share%d_pct = %.2f" $index $percent]
    }
    puts [format "noise_sum_pct = %.2f" $sum]
    foreach group $groups {
        lassign [split $group =] name prefix
        puts [format "noise_%s_pct = %.2f" $name [noise::group $ranked $prefix]]
    }
}
