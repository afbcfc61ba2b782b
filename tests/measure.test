package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts eye_count.tcl]
source [file join $root scripts settle_count.tcl]

# SYNTHETIC TRACES
# A trace of the burst as it leaves the chain: each bit held for one period,
# delayed, with the ones at +high and the zeros at -low.
proc trace_of {bits period delay high low {flip -1}} {
    set times {0.0}
    set values [list [expr {-$low}]]
    set time $delay
    set index 0
    foreach bit $bits {
        if {$index == $flip} {set bit [expr {!$bit}]}
        set level [expr {$bit ? $high : -$low}]
        lappend times [expr {$time + 1e-12}] [expr {$time + $period}]
        lappend values $level $level
        set time [expr {$time + $period}]
        incr index
    }
    lappend times [expr {$time + 10 * $period}]
    lappend values [expr {-$low}]
    return [list $times $values]
}

set period 800e-12
set bits [prbs7::sequence 127]

test prbs7-period {PRBS7 repeats after 127 bits and holds 64 ones} -body {
    set twice [prbs7::sequence 254]
    list [expr {[lrange $twice 127 end] eq [lrange $twice 0 126]}] [tcl::mathop::+ {*}$bits]
} -result {1 64}

test prbs7-start {first bits from the all-ones state} -body {
    lrange $bits 0 9
} -result {0 0 0 0 0 0 1 0 0 0}

test eye-clean {clean burst with delay gives no error and the true margins} -body {
    lassign [trace_of $bits $period 300e-12 0.030 0.030] times values
    lassign [eye::count $times $values 0.0 $period 127 0] errors zero one
    list $errors [format %.4f $zero] [format %.4f $one]
} -result {0 0.0300 0.0300}

test eye-unequal-ones {smaller one margin is reported for the ones} -body {
    lassign [trace_of $bits $period 300e-12 0.012 0.030] times values
    lassign [eye::count $times $values 0.0 $period 127 0] errors zero one
    list $errors [format %.4f $zero] [format %.4f $one]
} -result {0 0.0300 0.0120}

test eye-unequal-zeros {smaller zero margin is reported for the zeros} -body {
    lassign [trace_of $bits $period 300e-12 0.030 0.012] times values
    lassign [eye::count $times $values 0.0 $period 127 0] errors zero one
    list $errors [format %.4f $zero] [format %.4f $one]
} -result {0 0.0120 0.0300}

test eye-one-flip {one wrong bit is counted once} -body {
    lassign [trace_of $bits $period 300e-12 0.030 0.030 40] times values
    lindex [eye::count $times $values 0.0 $period 127 0] 0
} -result 1

test eye-inverted {an inverted output is wrong at most bits} -body {
    lassign [trace_of $bits $period 300e-12 -0.030 -0.030] times values
    expr {[lindex [eye::count $times $values 0.0 $period 127 0] 0] > 60}
} -result 1

test eye-offset {the sequence offset selects the expected bits} -body {
    set shifted [lrange [prbs7::sequence 137] 10 end]
    lassign [trace_of $shifted $period 300e-12 0.030 0.030] times values
    list [lindex [eye::count $times $values 0.0 $period 127 10] 0] \
         [expr {[lindex [eye::count $times $values 0.0 $period 127 0] 0] > 20}]
} -result {0 1}

# INPUTS THAT MUST FAIL
test eye-missing {a missing trace fails} -body {
    eye::read_trace [file join [temporaryDirectory] no_such_trace.txt]
} -returnCodes error -match glob -result {eye_count: no trace file*}

test eye-garbled {a garbled line fails} -body {
    eye::read_trace [file join $root tests cases garbled_trace.txt]
} -returnCodes error -match glob -result {*is not 'time value'*}

test eye-short {a trace that ends before the burst fails} -body {
    eye::count {0.0 1e-9} {0.0 0.0} 0.0 $period 127 0
} -returnCodes error -match glob -result {*does not reach*}

test eye-command {the command exits non-zero on a missing file} -body {
    exec tclsh [file join $root scripts eye_count.tcl] /nonexistent 0 8e-10 127 0
} -returnCodes error -match glob -result {*no trace file*}

# SETTLING
# A first-order step from zero to 0.85 V with tau = 80 ns reaches 0.25 mV of its
# final value after tau*ln(0.85/0.25e-3) = 650.5 ns, 32.53 cycles of 20 ns.
proc step_trace {start level tau stop {step 1e-9}} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {$level + ($start - $level) * exp(-$time / $tau)}]
    }
    return [list $times $values]
}

test settle-rising {a rising step settles at its known time} -body {
    lassign [step_trace 0.0 0.85 80e-9 3e-6] times values
    lassign [settle::time $times $values 0.25e-3 200e-9] settled final
    list [format %.2f [expr {$settled / 20e-9}]] [format %.4f $final]
} -result {32.53 0.8500}

test settle-falling {a falling step settles at the same time} -body {
    lassign [step_trace 1.70 0.85 80e-9 3e-6] times values
    format %.2f [expr {[lindex [settle::time $times $values 0.25e-3 200e-9] 0] / 20e-9}]
} -result 32.53

test settle-tolerance {a tolerance 2.5 times tighter adds tau*ln(2.5)} -body {
    lassign [step_trace 0.0 0.85 80e-9 3e-6] times values
    set loose [lindex [settle::time $times $values 0.25e-3 200e-9] 0]
    set tight [lindex [settle::time $times $values 0.1e-3 200e-9] 0]
    format %.1f [expr {($tight - $loose) * 1e9}]
} -result 73.3

test settle-last-excursion {a late excursion sets the settling time} -body {
    lassign [step_trace 0.0 0.85 80e-9 3e-6] times values
    set index [lsearch -real -sorted -increasing -bisect $times 1.2e-6]
    lset values $index 0.851
    set settled [lindex [settle::time $times $values 0.25e-3 200e-9] 0]
    expr {$settled > 1.19e-6 && $settled < 1.21e-6}
} -result 1

test settle-inside {a trace that starts within tolerance settles at once} -body {
    lindex [settle::time {0 1e-6 2e-6 3e-6} {0.5 0.5 0.5 0.5} 0.25e-3 1e-6] 0
} -result 0

test settle-drifting {a trace still moving at its end fails} -body {
    lassign [step_trace 0.0 0.85 800e-9 3e-6] times values
    settle::time $times $values 0.25e-3 200e-9
} -returnCodes error -match glob -result {*still moves*}

test settle-short {a trace shorter than two windows fails} -body {
    settle::time {0 1e-7} {0 0} 0.25e-3 200e-9
} -returnCodes error -match glob -result {*shorter than two windows*}

test settle-garbled {a garbled trace fails} -body {
    trace::read [file join $root tests cases garbled_trace.txt] settle_count
} -returnCodes error -match glob -result {*is not 'time value'*}

test settle-command {the command exits non-zero on a missing file} -body {
    exec tclsh [file join $root scripts settle_count.tcl] /nonexistent 0.25e-3 20e-9 200e-9
} -returnCodes error -match glob -result {*no trace file*}

test settle-command-number {the command exits non-zero on a garbled number} -body {
    exec tclsh [file join $root scripts settle_count.tcl] /nonexistent 0.25x 20e-9 200e-9
} -returnCodes error -match glob -result {*not a positive number*}

cleanupTests
