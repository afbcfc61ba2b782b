package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts eye_open.tcl]
source [file join $root scripts bathtub.tcl]

# SYNTHETIC RESPONSES
# gain * (1 + j f/zero) / product of (1 + j f/pole), written out here rather
# than taken from the fit's own response, over 10 MHz to 5 GHz.
proc response_of {gain zeros poles} {
    set data {}
    for {set step 0} {$step <= 108} {incr step} {
        set frequency [expr {1e7 * 10 ** ($step / 40.0)}]
        set re $gain
        set im 0.0
        foreach zero $zeros {
            set ratio [expr {$frequency / $zero}]
            lassign [list [expr {$re - $im * $ratio}] [expr {$im + $re * $ratio}]] re im
        }
        foreach pole $poles {
            set ratio [expr {$frequency / $pole}]
            set size [expr {1 + $ratio * $ratio}]
            lassign [list [expr {($re + $im * $ratio) / $size}] [expr {($im - $re * $ratio) / $size}]] re im
        }
        lappend data $frequency $re $im
    }
    return $data
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test fit-pole {a known gain and pole are recovered within 1%} -body {
    lassign [fit::block [response_of 2.6 {} {1.4e9}] 0 1] gain zeros poles
    list [within $gain 2.6 0.01] [within [lindex $poles 0 1] 1.4e9 0.01] [lindex $poles 0 0]
} -result {1 1 real}

test fit-pole-orders {two unequal poles in both orders give the same fit} -body {
    set first [fit::block [response_of 1.3 {6e8} {7e8 6e9}] 1 2]
    set second [fit::block [response_of 1.3 {6e8} {6e9 7e8}] 1 2]
    lassign $first gain zeros poles
    list [within $gain 1.3 0.01] [within [lindex $zeros 0 1] 6e8 0.01] \
        [within [lindex $poles 0 1] 7e8 0.01] [within [lindex $poles 1 1] 6e9 0.01] \
        [expr {[format %.4g $gain] eq [format %.4g [lindex $second 0]]
            && [lmap pole $poles {format %.4g [lindex $pole 1]}] eq [lmap pole [lindex $second 2] {format %.4g [lindex $pole 1]}]}]
} -result {1 1 1 1 1}

test fit-right-half-zero {a right-half-plane zero gives a negative zero frequency} -body {
    lassign [fit::block [response_of 5.0 {-3e9} {1e9}] 1 1] gain zeros poles
    list [within [lindex $zeros 0 1] -3e9 0.01] [within [lindex $poles 0 1] 1e9 0.01]
} -result {1 1}

test fit-pair {a complex pole pair comes back as f0 and Q} -body {
    # 1 / (1 + s/(w0 Q) + s^2/w0^2) with f0 = 1.6 GHz and Q = 0.8
    set data {}
    foreach {frequency re im} [response_of 1.0 {} {}] {
        set ratio [expr {$frequency / 1.6e9}]
        set dr [expr {1 - $ratio * $ratio}]
        set di [expr {$ratio / 0.8}]
        set size [expr {$dr * $dr + $di * $di}]
        lappend data $frequency [expr {750 * $dr / $size}] [expr {-750 * $di / $size}]
    }
    lassign [fit::block $data 0 2] gain zeros poles
    lassign [lindex $poles 0] kind f0 q
    list $kind [within $gain 750 0.01] [within $f0 1.6e9 0.01] [within $q 0.8 0.01]
} -result {pair 1 1 1}

test fit-real-and-pair {three real poles keep the lowest and pair the others, in any order} -body {
    set forward [fit::real_and_pair {{real 1e9} {real 2e9} {real 8e9}}]
    set backward [fit::real_and_pair {{real 8e9} {real 2e9} {real 1e9}}]
    lassign $forward pole f0 q
    list [expr {$forward eq $backward}] [within $pole 1e9 1e-9] [within $f0 4e9 1e-9] [within $q 0.4 1e-9]
} -result {1 1 1 1}

test fit-missing {a missing response file fails} -body {
    fit::read_response [file join $root tests cases no_such_response.txt]
} -returnCodes error -match glob -result {model_fit: cannot read*}

test fit-garbled {a garbled response file fails} -body {
    fit::read_response [file join $root tests cases garbled_response.txt]
} -returnCodes error -match glob -result {*is not a number}

test fit-command {the command exits non-zero on a garbled file} -body {
    catch {exec tclsh [file join $root scripts model_fit.tcl] \
        [file join $root tests cases garbled_response.txt] 1e6 1e9 0 1 2>@1}
} -result 1

# SYNTHETIC BURSTS
# The output of a PRBS7 burst with linear edges of a fifth of a bit, delayed,
# with the ones at one_level and the zeros at zero_level.
proc burst_of {bits period delay one_level zero_level} {
    set times {0.0}
    set values [list $zero_level]
    set level $zero_level
    set time $delay
    foreach bit $bits {
        set target [expr {$bit ? $one_level : $zero_level}]
        lappend times $time [expr {$time + $period / 5}]
        lappend values $level $target
        set level $target
        set time [expr {$time + $period}]
    }
    lappend times [expr {$time + 4 * $period}]
    lappend values $level
    return [list $times $values]
}

set period 800e-12
set bits [prbs7::sequence 127]

test eye-known {an even eye is fully open} -body {
    lassign [burst_of $bits $period 300e-12 0.030 -0.030] times values
    lassign [eye_open::measure $times $values 0.0 $period 127 0] percent opening swing
    list [format %.2f $percent] [format %.4f $opening] [format %.4f $swing]
} -result {100.00 0.0600 0.0600}

test eye-offset-up {an offset up closes the eye from the zeros} -body {
    lassign [burst_of $bits $period 300e-12 0.035 -0.025] times values
    format %.2f [lindex [eye_open::measure $times $values 0.0 $period 127 0] 0]
} -result 83.33

test eye-offset-down {an offset down closes it by the same amount} -body {
    lassign [burst_of $bits $period 300e-12 0.025 -0.035] times values
    format %.2f [lindex [eye_open::measure $times $values 0.0 $period 127 0] 0]
} -result 83.33

test eye-late {a delay beyond one bit is found} -body {
    lassign [burst_of $bits $period 1300e-12 0.030 -0.030] times values
    format %.2f [lindex [eye_open::measure $times $values 0.0 $period 127 0] 0]
} -result 100.00

test eye-one-flip {one wrong bit closes the eye} -body {
    set wrong [lreplace $bits 40 40 [expr {![lindex $bits 40]}]]
    lassign [burst_of $wrong $period 300e-12 0.030 -0.030] times values
    expr {[lindex [eye_open::measure $times $values 0.0 $period 127 0] 0] < 0}
} -result 1

test eye-inverted {an inverted output fails} -body {
    lassign [burst_of $bits $period 300e-12 -0.030 0.030] times values
    eye_open::measure $times $values 0.0 $period 127 0
} -returnCodes error -result {eye_open: the output does not follow the burst}

test eye-worst-orders {the less open of two eyes is kept, in both orders} -body {
    # nominal offset of +2 mV, then 10 mV either way
    lassign [burst_of $bits $period 300e-12 0.042 -0.018] times values
    set up [eye_open::measure $times $values 0.0 $period 127 0]
    lassign [burst_of $bits $period 300e-12 0.022 -0.038] times values
    set down [eye_open::measure $times $values 0.0 $period 127 0]
    list [format %.2f [lindex $up 0]] [format %.2f [lindex $down 0]] \
        [eye_open::worst [list $up $down]] [eye_open::worst [list $down $up]]
} -result {60.00 73.33 0 1}

test eye-worst-empty {no eye to compare fails} -body {
    eye_open::worst {}
} -returnCodes error -result {eye_open: no eye to compare}

test eye-missing {a missing trace fails} -body {
    exec tclsh [file join $root scripts eye_open.tcl] [file join $root tests cases no_such_trace.txt] 0 $period 127 0
} -returnCodes error -match glob -result {*no trace file*}

test eye-garbled {a garbled trace fails} -body {
    exec tclsh [file join $root scripts eye_open.tcl] [file join $root tests cases garbled_trace.txt] 0 $period 127 0
} -returnCodes error -match glob -result {*is not 'time value'*}

# BATHTUB
test bathtub-erfc {erfc at known points} -body {
    lmap x {0 1 -1 3} {format %.6f [bathtub::erfc $x]}
} -result {1.000000 0.157299 1.842701 0.000022}

test bathtub-tail {a margin of 7.03 sigma gives about 1e-12} -body {
    set p [bathtub::error_probability 7.034 1.0]
    expr {$p > 0.9e-12 && $p < 1.1e-12}
} -result 1

test bathtub-ber-orders {one and three sigma average alike in both orders} -body {
    list [format %.5f [bathtub::ber {0.001 -0.003} {1 0} 0.001]] \
         [format %.5f [bathtub::ber {-0.003 0.001} {0 1} 0.001]]
} -result {0.08000 0.08000}

test bathtub-wrong-side {a sample on the wrong side counts as likely wrong} -body {
    format %.4f [bathtub::ber {-0.001} {1} 0.001]
} -result 0.8413

test bathtub-no-sigma {a missing noise figure fails} -body {
    bathtub::ber {0.001} {1} {}
} -returnCodes error -match glob -result {*sigma must be a positive number*}

test bathtub-width {width of the phases at or below the target, around the centre} -body {
    set curve {{-2 1e-3} {-1 1e-13} {0 1e-15} {1 1e-14} {2 1e-11} {3 1e-13}}
    list [bathtub::width $curve 1e-12] [bathtub::width {{-1 1e-13} {0 1e-9} {1 1e-13}} 1e-12]
} -result {2 0.0}

test bathtub-curve {a clean burst opens across most of the bit} -body {
    lassign [burst_of $bits $period 300e-12 0.030 -0.030] times values
    set curve [bathtub::curve $times $values 0.0 $period 127 0 700e-12 0.002]
    list [llength $curve] [expr {[bathtub::width $curve 1e-12] > 0.5 * $period}]
} -result {49 1}

cleanupTests
