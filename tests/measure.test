package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts eye_count.tcl]
source [file join $root scripts settle_count.tcl]
source [file join $root scripts noise_share.tcl]
source [file join $root scripts results_table.tcl]
source [file join $root scripts net_wiring.tcl]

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

# TWO BURSTS
# 127 bits at 800 ps, then the sequence runs on at 400 ps for 254 bits, as in
# the whole-circuit bench. The second burst is judged on its second period.
proc two_burst_trace {delay high low {flip -1}} {
    set bits [prbs7::sequence 381]
    set times {0.0}
    set values [list [expr {-$low}]]
    set time $delay
    set index 0
    foreach bit $bits {
        set period [expr {$index < 127 ? 800e-12 : 400e-12}]
        if {$index == $flip} {set bit [expr {!$bit}]}
        set level [expr {$bit ? $high : -$low}]
        lappend times [expr {$time + 1e-12}] [expr {$time + $period}]
        lappend values $level $level
        set time [expr {$time + $period}]
        incr index
    }
    lappend times [expr {$time + 10e-9}]
    lappend values [expr {-$low}]
    return [list $times $values]
}

test prbs7-segments {a second segment runs the sequence on at its own bit and edge} -body {
    set points [prbs7::segments_pwl 0.0 {{800e-12 127 100e-12} {400e-12 20 80e-12}} 0 1]
    set edges {}
    foreach {time value} $points {
        if {$time > 127 * 800e-12 && [llength $edges] < 4} {lappend edges [format %.1f [expr {$time * 1e12}]]}
    }
    list $edges [format %.4g [lindex $points end-1]]
} -result {{101680.0 104000.0 104080.0 104400.0} 1.096e-07}

test eye-second-burst {a wrong bit in the second burst is counted there alone} -body {
    lassign [two_burst_trace 300e-12 0.030 0.030 300] times values
    set first [eye::report $times $values 0.0 800e-12 127 0 ""]
    set second [eye::report $times $values [expr {127 * 800e-12 + 127 * 400e-12}] 400e-12 127 254 2g5]
    list [lindex $first 0] [lindex $second 0] [lindex $second 1]
} -result {{bit_errors = 0} {bit_errors_2g5 = 1} {zero_margin_2g5_mv = 30.0000}}

test eye-second-burst-clean {a clean second burst reads no error} -body {
    lassign [two_burst_trace 300e-12 0.030 0.012] times values
    lrange [eye::report $times $values [expr {127 * 800e-12 + 127 * 400e-12}] 400e-12 127 254 2g5] 0 2
} -result {{bit_errors_2g5 = 0} {zero_margin_2g5_mv = 12.0000} {one_margin_2g5_mv = 30.0000}}

test eye-burst-garbled {a burst with a value that is not a number fails} -body {
    set path [makeFile "0 0\n1e-6 0\n" two_point_trace.txt]
    exec tclsh [file join $root scripts eye_count.tcl] $path 0 8e-10 127 0 2g5 x 4e-10 127 254
} -returnCodes error -match glob -result {*'x' is not a number*}

test eye-burst-short {a burst given without all five fields fails} -body {
    exec tclsh [file join $root scripts eye_count.tcl] /nonexistent 0 8e-10 127 0 2g5 0 4e-10 127
} -returnCodes error -match glob -result {*usage*}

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

# NOISE SUMMARY
# An ascii raw file of the integrated noise plot, one point, named vectors
# with their values in the given order.
proc noise_rounded {ranked} {
    lmap entry $ranked {list [lindex $entry 0] [format %.1f [lindex $entry 1]]}
}

proc noise_raw {path entries} {
    set stream [open $path w]
    puts $stream "Title: test\nPlotname: Integrated Noise\nFlags: real"
    puts $stream "No. Variables: [expr {[llength $entries] / 2}]\nNo. Points: 1\nVariables:"
    set index 0
    foreach {name value} $entries {
        puts $stream "\t$index\t$name\tvoltage"
        incr index
    }
    puts $stream "Values:"
    set first 1
    foreach {name value} $entries {
        puts $stream [expr {$first ? " 0\t$value" : "\t$value"}]
        set first 0
    }
    close $stream
    return $path
}

set noise_parts {
    v(onoise_total) 1.0
    v(onoise_total_n.xdut.xm1.nsg13_lv_nmos) 0.6
    v(onoise_total_n.xdut.xm1.nsg13_lv_nmos_flicker) 0.5
    {v(onoise_total_n.xdut.xrd.nr1_body thermal noise)} 0.7
    v(onoise_total_n.xdut.xrd.nr1) 0.8
}

test noise-shares {device shares are power ratios, parts left out} -body {
    set raw [noise_raw [makeFile {} noise_a.raw] $noise_parts]
    lassign [noise::read $raw] names values
    noise_rounded [noise::shares $names $values]
} -result {{xdut.xrd 64.0} {xdut.xm1 36.0}}

test noise-order {the ranking does not follow the file order} -body {
    set swapped [concat [lrange $noise_parts 0 1] [lrange $noise_parts 6 9] [lrange $noise_parts 2 5]]
    set swapped [string map {0.6 0.8 0.8 0.6} $swapped]
    set raw [noise_raw [makeFile {} noise_b.raw] $swapped]
    lassign [noise::read $raw] names values
    noise_rounded [noise::shares $names $values]
} -result {{xdut.xm1 64.0} {xdut.xrd 36.0}}

test noise-group {a group sums the shares under its prefix only} -body {
    set ranked {{xdut.xbias.xm9 12.5} {xdut.xcore.xm1 50.0} {xdut.xbias.xm8 7.5}}
    list [noise::group $ranked xdut.xbias.] [noise::group $ranked xdut.xcomp.]
} -result {20.0 0.0}

test noise-no-total {a summary without the total fails} -body {
    set raw [noise_raw [makeFile {} noise_c.raw] [lrange $noise_parts 2 end]]
    lassign [noise::read $raw] names values
    noise::shares $names $values
} -returnCodes error -match glob -result {*no positive onoise_total*}

test noise-garbled {a raw file with a garbled value fails} -body {
    set raw [noise_raw [makeFile {} noise_d.raw] [lreplace $noise_parts 3 3 0.6x]]
    noise::read $raw
} -returnCodes error -match glob -result {*garbled value*}

test noise-short {a raw file cut short fails} -body {
    set raw [noise_raw [makeFile {} noise_e.raw] $noise_parts]
    set stream [open $raw r]
    set text [read $stream]
    close $stream
    set stream [open $raw w]
    puts -nonewline $stream [string range $text 0 end-10]
    close $stream
    noise::read $raw
} -returnCodes error -match glob -result {*no complete noise summary*}

test noise-command {the command exits non-zero on a missing file} -body {
    exec tclsh [file join $root scripts noise_share.tcl] /nonexistent 3
} -returnCodes error -match glob -result {*no raw file*}

# RESULTS TABLE
set limits [makeFile {
[[spec]]
name = "gain"
figure = "tia_ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "offset"
figure = "calib_mm.offset_mv"
max = 10
stretch = true
} limits.toml]

proc values_file {name lines} {
    makeFile [join [linsert $lines 0 row,where,value,unit,netlist] \n] $name
}

proc cells_of {table label} {
    set lines [split $table \n]
    set at [lsearch -exact $lines "   * - $label"]
    lmap line [lrange $lines [expr {$at + 1}] [expr {$at + 7}]] {string range $line 7 end}
}

test results-worst-max {the largest sample of a max row, in either order} -body {
    set rows [results::read_rows [list $limits]]
    set first [values_file values_a.csv {gain,tt,61,dB,schematic {offset,tt sample 1,1.5,mV,schematic} {offset,tt sample 2,4.0,mV,schematic}}]
    set second [values_file values_b.csv {gain,tt,61,dB,schematic {offset,tt sample 1,4.0,mV,schematic} {offset,tt sample 2,1.5,mV,schematic}}]
    list [cells_of [results::table r $rows [results::read_values [list $first]]] "offset, worst of 2"] \
         [cells_of [results::table r $rows [results::read_values [list $second]]] "offset, worst of 2"]
} -result {{4.00 {not held} {not held} {not held} {at most 10 (stretch)} mV {every block extracted}} {4.00 {not held} {not held} {not held} {at most 10 (stretch)} mV {every block extracted}}}

test results-worst-min {the smallest value of a min row, in either order} -body {
    set rows [results::read_rows [list $limits]]
    set first [values_file values_c.csv {gain,slow_hot,72,dB,schematic {gain,"slow_hot, vdd=1.14",64,dB,schematic} {offset,tt,1,mV,schematic}}]
    set second [values_file values_d.csv {{gain,"slow_hot, vdd=1.14",64,dB,schematic} gain,slow_hot,72,dB,schematic {offset,tt,1,mV,schematic}}]
    list [lindex [cells_of [results::table r $rows [results::read_values [list $first]]] "gain, worst of 2"] 2] \
         [lindex [cells_of [results::table r $rows [results::read_values [list $second]]] "gain, worst of 2"] 2] \
         [lindex [cells_of [results::table r $rows [results::read_values [list $first]]] "gain, worst of 2"] 6]
} -result {64.0 64.0 {every block extracted}}

test results-worst-both {the value farthest from zero of a row bounded both ways, in either order} -body {
    set both [makeFile {
[[spec]]
name = "ratio"
figure = "dac_coverage.ratio"
min = -0.75
max = 0.75
statistic = "3sigma"
} limits_both.toml]
    set rows [results::read_rows [list $both]]
    set first [values_file values_g.csv {{ratio,"tt, vdd=1.14",0.31,,schematic} {ratio,tt,-0.52,,schematic}}]
    set second [values_file values_h.csv {{ratio,tt,-0.52,,schematic} {ratio,"tt, vdd=1.14",0.31,,schematic}}]
    list [lrange [cells_of [results::table r $rows [results::read_values [list $first]]] "ratio 3sigma"] 0 4] \
         [lindex [cells_of [results::table r $rows [results::read_values [list $second]]] "ratio 3sigma"] 0]
} -result {{-0.520 {not held} {not held} {not held} {-0.75 to 0.75}} -0.520}

test results-missing-row {a row without a figure in the run fails} -body {
    set rows [results::read_rows [list $limits]]
    results::table r $rows [results::read_values [list [values_file values_e.csv {gain,tt,61,dB,schematic}]]]
} -returnCodes error -match glob -result {*no figure for the row offset*}

test results-garbled {a value that is not a number fails} -body {
    results::read_values [list [values_file values_f.csv {gain,tt,6l,dB,schematic}]]
} -returnCodes error -match glob -result {*no number for gain*}

test results-command {the command exits non-zero on a missing file} -body {
    exec tclsh [file join $root scripts results_table.tcl] r /nonexistent.csv $limits
} -returnCodes error -match glob -result {*nonexistent*}

# NET WIRING
proc wiring_of {lines nets} {
    set total [wiring::sum $lines]
    lmap net $nets { format %.2f [expr {[dict get $total $net] * 1e15}] }
}

test wiring-known {each capacitor counts on both of its nets} -body {
    set file [open [file join $root tests cases wiring_three_nets.spice]]
    set lines [split [read $file] \n]
    close $file
    wiring_of $lines {a b c vss}
} -result {13.00 14.50 0.50 22.00}

test wiring-order {the sums do not follow the order of the lines} -body {
    list [wiring_of {{C0 a vss 4f} {C1 b vss 1f} {C2 a b 2f}} {a b}] \
         [wiring_of {{C2 a b 2f} {C1 b vss 1f} {C0 a vss 4f}} {a b}]
} -result {{6.00 3.00} {6.00 3.00}}

test wiring-units {suffixes and exponents give the same farads} -body {
    wiring_of {{C0 a vss 0.002p} {C1 a vss 3e-15} {C2 a vss 4000a}} {a}
} -result {9.00}

test wiring-garbled {a capacitance that is not a number fails} -body {
    wiring::sum {{C0 a vss 1,5f}}
} -returnCodes error -match glob -result {*cannot read capacitance*}

test wiring-short {a capacitor line without its value fails} -body {
    wiring::sum {{C0 a vss}}
} -returnCodes error -match glob -result {*cannot read capacitor line*}

test wiring-command {the command exits non-zero on a net with no capacitor} -body {
    exec tclsh [file join $root scripts net_wiring.tcl] [file join $root tests cases wiring_three_nets.spice] d
} -returnCodes error -match glob -result {*no capacitor on net d*}

# DOUBLE INJECTION
# Two transconductors, each into a resistor and capacitor, close a loop whose
# gain is T0 / ((1 + jf/f1)(1 + jf/f2)). The loop is broken between the second
# stage's output and a load, each a resistor (rs, rl) with 0.2 pF, so both
# sides keep a finite impedance and f2 belongs to rs || rl with 0.4 pF.
proc known_loop {rs rl} {
    set deck [string map [list FORMULA [file join $::root benches double_injection.inc] RS $rs RL $rl] {* known loop
.include FORMULA
Gfirst first 0 inject 0 10m
Rfirst first 0 1k
Cfirst first 0 16p
Gsecond 0 return first 0 20m
Rreturn return 0 RS
Creturn return 0 0.2p
Rload inject 0 RL
Cload inject 0 0.2p
Vinj return inject dc 0 ac 1
Iinj 0 inject dc 0 ac 0
.control
set num_threads=1
ac dec 100 1e5 1e11
let tv = -v(return)/v(inject)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 100 1e5 1e11
let t = loop_gain(ac1.tv, i(vinj))
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tmag=0 fall=last
meas ac phu find tph at=ugf
let pm_deg = 180 + phu
echo pm_deg = $&pm_deg
echo ugf = $&ugf
.endc
.end
}]
    set path [makeFile $deck known_loop.sp]
    set output [exec ngspice -b $path 2>@1]
    foreach name {pm_deg ugf} {
        if {[llength [set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output]]] != 2
                || ![string is double -strict [lindex $found 1]]} {
            error "known loop: no single $name in\n$output"
        }
        lappend figures [lindex $found 1]
    }
    return $figures
}

# the same loop worked by hand: |T| = 1 is a quadratic in f^2
proc loop_margin {rs rl} {
    set parallel [expr {$rs * $rl / ($rs + $rl)}]
    set gain [expr {10e-3 * 1e3 * 20e-3 * $parallel}]
    set f1 [expr {1 / (2 * acos(-1) * 1e3 * 16e-12)}]
    set f2 [expr {1 / (2 * acos(-1) * $parallel * 0.4e-12)}]
    set a [expr {1 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1 / ($f1 * $f1) + 1 / ($f2 * $f2)}]
    set c [expr {1 - $gain * $gain}]
    set ugf [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - (atan($ugf / $f1) + atan($ugf / $f2)) * 180 / acos(-1)}]
    list $margin $ugf
}

proc margin_error {rs rl} {
    lassign [known_loop $rs $rl] margin ugf
    lassign [loop_margin $rs $rl] expected_margin expected_ugf
    list [format %.2f $expected_margin] [expr {abs($margin - $expected_margin) < 0.1}] \
        [expr {abs($ugf / $expected_ugf - 1) < 0.002}]
}

test injection-equal-sides {equal impedances each side of the break give the loop's margin} -body {
    margin_error 1e3 1e3
} -result {48.17 1 1}

test injection-heavy-return {a returning side four times the load, and the reverse, give each loop's margin} -body {
    list [margin_error 4e3 1e3] [margin_error 1e3 4e3]
} -result {{31.84 1 1} {31.84 1 1}}

cleanupTests
