package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build plots_test]
configure -tmpdir [file join $root build plots_test]
source [file join $root scripts plot_zt.tcl]
source [file join $root scripts plot_noise.tcl]
source [file join $root scripts plot_calib.tcl]
source [file join $root scripts plot_eye.tcl]

# FAKE RUN FOLDERS
proc write_file {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

proc fresh_run {name} {
    set run [file join [temporaryDirectory] $name]
    file delete -force $run
    file mkdir [file join $run spec]
    return $run
}

# Points per decade from first, ending exactly at last, as "x y" lines with y
# from a command prefix
proc sweep {first last per_decade function} {
    set lines {}
    for {set index 0} {[set x [expr {$first * 10 ** (double($index) / $per_decade)}]] < $last * (1 - 1e-9)} {incr index} {
        lappend lines [format "%.10e %.10e" $x [{*}$function $x]]
    }
    lappend lines [format "%.10e %.10e" $last [{*}$function $last]]
    return "[join $lines \n]\n"
}

proc constant {value x} {return $value}
proc rising {slope x} {expr {$slope * $x}}

# TRANSIMPEDANCE
proc zt_run {name corners {last 2e10}} {
    set run [fresh_run $name]
    set level 70
    foreach corner $corners {
        write_file [file join $run spec tia_ac $corner tia_ac_zt.txt] [sweep 1e6 $last 10 [list constant $level]]
        incr level
    }
    return $run
}

test zt-curves {each corner's curve is read in the order named} -body {
    set run [zt_run zt_a {tt slow_cold slow_hot fast_cold}]
    set curves [zt::read $run {slow_hot tt}]
    list [lmap curve $curves {lindex $curve 0}] [lmap curve $curves {expr {[lindex $curve 2 0] + 0}}]
} -result {{slow_hot tt} {72.0 70.0}}

test zt-script {the script draws both limits and titles every corner} -body {
    set script [zt::script [zt::read [zt_run zt_b {tt fast_cold}] {tt fast_cold}]]
    list [regexp {first 66 to graph 1, first 66} $script] [regexp {from 800e6, graph 0 to 800e6, graph 1} $script] \
         [regexp -all {title '(tt|fast_cold)'} $script]
} -result {1 1 2}

test zt-missing-corner {a corner without a run fails} -body {
    zt::read [zt_run zt_c {tt slow_cold fast_cold}] {tt slow_cold slow_hot fast_cold}
} -returnCodes error -match glob -result {*no run of tia_ac at slow_hot*}

test zt-short {a sweep that stops short of 20 GHz fails} -body {
    zt::read [zt_run zt_d {tt} 1e10] {tt}
} -returnCodes error -match glob -result {*spans 1e+06 to 1e+10*}

test zt-garbled {a garbled curve fails} -body {
    set run [zt_run zt_e {tt}]
    file copy -force [file join $root tests cases garbled_trace.txt] [file join $run spec tia_ac tt tia_ac_zt.txt]
    zt::read $run {tt}
} -returnCodes error -match glob -result {*is not 'time value'*}

test zt-nan {a curve holding nan fails} -body {
    set run [zt_run zt_f {tt}]
    write_file [file join $run spec tia_ac tt tia_ac_zt.txt] "1e6 70\n1e9 nan\n2e10 10\n"
    zt::read $run {tt}
} -returnCodes error -match glob -result {*not finite*}

test zt-command {the command exits non-zero on a missing run} -body {
    exec tclsh [file join $root scripts plot_zt.tcl] /nonexistent [file join [temporaryDirectory] zt.png]
} -returnCodes error -match glob -result {*no run of tia_ac at tt*}

test zt-command-twice {a corner named twice fails} -body {
    exec tclsh [file join $root scripts plot_zt.tcl] /nonexistent [file join [temporaryDirectory] zt.png] tt,tt
} -returnCodes error -match glob -result {*named twice*}

# NOISE
# A flat 10 pA/rtHz from 1 MHz to 800 MHz integrates to 10*sqrt(799/800).
# A density rising as k*f integrates to k*sqrt((f2^3 - f1^3)/(3*800 MHz)), and
# k = 1e-20 gives 4.6188 pA/rtHz.
proc noise_run {name corners function figure} {
    set run [fresh_run $name]
    foreach corner $corners {
        set dir [file join $run spec tia_noise $corner]
        write_file [file join $dir tia_noise_density.txt] [sweep 1e6 800e6 40 $function]
        write_file [file join $dir run.log] "No. of Data Rows : 117\nin_pa_rthz = $figure\nvn_out_uv = 1.6e+03\n"
    }
    return $run
}

test noise-flat {a flat density gives its known rms} -body {
    set curve [lindex [noise_plot::read [noise_run noise_a {tt} {constant 1e-11} 9.994] {tt}] 0]
    format %.4f [expr {1e12 * [noise_plot::rms [lindex $curve 1] [lindex $curve 2] 800e6]}]
} -result 9.9937

test noise-rising {a rising density gives its known rms} -body {
    set curve [lindex [noise_plot::read [noise_run noise_b {tt} {rising 1e-20} 4.6188] {tt}] 0]
    expr {abs(1e12 * [noise_plot::rms [lindex $curve 1] [lindex $curve 2] 800e6] - 4.6188) < 0.005}
} -result 1

test noise-legend {the legend carries the printed figure and the curve is in pA} -body {
    set script [noise_plot::script [noise_plot::read [noise_run noise_c {tt slow_hot} {constant 1e-11} 10.02] {tt slow_hot}]]
    list [regexp -all {title '(tt|slow_hot), 10.0 pA/rtHz'} $script] [regexp {\n1e\+06 10\n} $script]
} -result {2 1}

test noise-double {a figure twice the curve's fails} -body {
    noise_plot::read [noise_run noise_d {tt} {constant 1e-11} 20.0] {tt}
} -returnCodes error -match glob -result {*integrates to 9.99 pA/rtHz, but the run printed in_pa_rthz = 20.0*}

test noise-half {a figure half the curve's fails} -body {
    noise_plot::read [noise_run noise_e {tt} {constant 2e-11} 10.0] {tt}
} -returnCodes error -match glob -result {*integrates to 20 pA/rtHz*}

test noise-no-figure {a log without the figure fails} -body {
    set run [noise_run noise_f {tt} {constant 1e-11} 9.994]
    write_file [file join $run spec tia_noise tt run.log] "tia_noise: noise or transimpedance measurement failed\n"
    noise_plot::read $run {tt}
} -returnCodes error -match glob -result {*prints no in_pa_rthz*}

test noise-missing-corner {a corner without a run fails} -body {
    noise_plot::read [noise_run noise_g {tt slow_cold slow_hot} {constant 1e-11} 9.994] {tt slow_cold slow_hot fast_cold}
} -returnCodes error -match glob -result {*no run of tia_noise at fast_cold*}

test noise-command {the command exits non-zero on a missing run} -body {
    exec tclsh [file join $root scripts plot_noise.tcl] /nonexistent [file join [temporaryDirectory] noise.png] tt
} -returnCodes error -match glob -result {*no run of tia_noise at tt*}

# CALIBRATION RESIDUAL
# rows: {corner sample untrimmed trimmed}; a value of "" leaves that figure out
proc calib_run {name rows} {
    set run [fresh_run $name]
    foreach row $rows {
        lassign $row corner sample untrimmed trimmed
        set text "cal_cycles = 1.3e+01\n"
        if {$untrimmed ne ""} {append text "offset_untrim_mv = $untrimmed\n"}
        if {$trimmed ne ""} {append text "offset_trim_mv = $trimmed\n"}
        write_file [file join $run spec calib_mm ${corner}_sample_$sample run.log] $text
    }
    return $run
}

test calib-read {samples in numeric order, untrimmed as a magnitude} -body {
    calib::read [calib_run calib_a {{tt 10 4.0 0.5} {tt 2 -12.5 1.5} {tt 1 3.0 0.25} {fast_cold 1 1.0 0.1}}] {tt}
} -result {{tt {{1 3.0 0.25} {2 12.5 1.5} {10 4.0 0.5}}}}

test calib-largest {the largest magnitude is found in either order and of either kind} -body {
    set first [calib::read [calib_run calib_b {{tt 1 -21.0 1.0} {tt 2 6.0 2.0}}] {tt}]
    set second [calib::read [calib_run calib_c {{tt 1 6.0 2.0} {tt 2 -21.0 1.0}}] {tt}]
    set trimmed [calib::read [calib_run calib_d {{tt 1 2.0 3.5} {tt 2 1.0 0.5}}] {tt}]
    list [calib::largest $first] [calib::largest $second] [calib::largest $trimmed]
} -result {21.0 21.0 3.5}

test calib-script {corners are grouped with their names at the group centres} -body {
    set groups [calib::read [calib_run calib_e {{tt 1 5.0 1.0} {tt 2 6.0 1.0} {slow_hot 1 7.0 1.0} {slow_hot 2 8.0 2.0}}] {tt slow_hot}]
    set script [calib::script $groups]
    list [regexp {set xtics \('tt' 1.5, 'slow_hot' 4.5\)} $script] [regexp {\n5 8.0\n} $script] \
         [regexp {first 10 to graph 1, first 10} $script] [regexp {set yrange \[0:11.5} $script]
} -result {1 1 1 1}

test calib-missing-corner {a corner without samples fails} -body {
    calib::read [calib_run calib_f {{tt 1 5.0 1.0}}] {tt slow_cold}
} -returnCodes error -match glob -result {*no calib_mm sample at slow_cold*}

test calib-missing-trimmed {a sample without its trimmed offset fails} -body {
    calib::read [calib_run calib_g {{tt 1 5.0 1.0} {tt 2 6.0 ""}}] {tt}
} -returnCodes error -match glob -result {*tt_sample_2*prints no offset_trim_mv*}

test calib-garbled {a garbled offset fails} -body {
    calib::read [calib_run calib_h {{tt 1 4.4x 1.0}}] {tt}
} -returnCodes error -match glob -result {*offset_untrim_mv*is not a number: 4.4x*}

test calib-nan {an offset of nan fails} -body {
    calib::read [calib_run calib_i {{tt 1 5.0 nan}}] {tt}
} -returnCodes error -match glob -result {*offset_trim_mv*is not a number: nan*}

test calib-last {the last printed value of a figure counts} -body {
    set run [calib_run calib_j {{tt 1 5.0 1.0}}]
    write_file [file join $run spec calib_mm tt_sample_1 run.log] "offset_untrim_mv = 5.0\noffset_trim_mv = 9.0\noffset_trim_mv = 1.0\n"
    calib::read $run {tt}
} -result {{tt {{1 5.0 1.0}}}}

test calib-command {the command exits non-zero on a missing run} -body {
    exec tclsh [file join $root scripts plot_calib.tcl] /nonexistent [file join [temporaryDirectory] calib.png] tt
} -returnCodes error -match glob -result {*no calib_mm sample at tt*}

# EYE
# tests/cases/model_eye_case.txt holds twelve bits of a first-order response
# (tau 120 ps) delayed by 250 ps, so every crossing lies 250 + 120*ln(2) =
# 333.2 ps after a bit's start.
set eye_case [file join $root tests cases model_eye_case.txt]

# Zero crossings of folded traces, in ps
proc folded_crossings {traces} {
    set found {}
    foreach trace $traces {
        lassign $trace xs ys
        foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
            if {($y0 < 0) != ($y1 < 0)} {
                lappend found [expr {round(1e12 * ($x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)))}]
            }
        }
    }
    lsort -unique -integer $found
}

# Square wave of the given bits with linear edges of 50 ps centred on each
# bit's start plus delay
proc square {bits delay} {
    set times {0.0}
    set values [list [expr {[lindex $bits 0] ? 0.02 : -0.02}]]
    set index 0
    foreach bit $bits {
        set edge [expr {$index * 800e-12 + $delay}]
        set level [expr {$bit ? 0.02 : -0.02}]
        lappend times [expr {$edge - 25e-12}] [expr {$edge + 25e-12}]
        lappend values [lindex $values end] $level
        incr index
    }
    lappend times [expr {$index * 800e-12 + $delay + 400e-12}]
    lappend values [lindex $values end]
    return [list $times $values]
}

test eye-phase {the crossings of the test case are found at their known phase} -body {
    lassign [eye_plot::read $eye_case] times values
    expr {abs([eye_plot::crossing_phase $times $values] - 333.2e-12) < 1e-12}
} -result 1

test eye-phase-late {a later delay gives a later phase} -body {
    lassign [square {0 1 0 0 1 1 0 1} 500e-12] times values
    format %.1f [expr {1e12 * [eye_plot::crossing_phase $times $values]}]
} -result 500.0

test eye-phase-wrap {crossings on both sides of a bit's start average to its start} -body {
    lassign [square {0 1 0 1 0 1} 10e-12] first_times first_values
    lassign [square {1 0 1 0 1 0} 790e-12] second_times second_values
    set times [concat $first_times [lmap t $second_times {expr {$t + 6 * 800e-12}}]]
    set values [concat $first_values $second_values]
    set phase [eye_plot::crossing_phase $times $values]
    expr {min($phase, 800e-12 - $phase) < 1e-12}
} -result 1

test eye-fold {folded traces cross at 400 and 1200 ps and stay in the window} -body {
    lassign [eye_plot::read $eye_case] times values
    lassign [eye_plot::fold $times $values] shift traces
    set inside 1
    foreach trace $traces {
        foreach x [lindex $trace 0] {
            if {$x < 0 || $x > 1.6e-9 + 1e-18} {set inside 0}
        }
    }
    list [expr {abs($shift + 66.8e-12) < 1e-12}] [folded_crossings $traces] $inside
} -result {1 {400 1200} 1}

test eye-fold-count {folding keeps every sample and adds two at each cut} -body {
    lassign [square {0 1 0 0 1 1 0 1} 300e-12] times values
    lassign [eye_plot::fold $times $values] shift traces
    set count 0
    foreach trace $traces {incr count [llength [lindex $trace 0]]}
    list [llength $traces] [expr {$count - [llength $times] - 2 * ([llength $traces] - 1)}]
} -result {5 0}

test eye-script {the eye is drawn in ps and mV over two bit periods} -body {
    set script [eye_plot::script {{{0.0 1.6e-9} {0.02 -0.02}}}]
    list [regexp {\n0 20\n1600 -20\n} $script] [regexp {set xrange \[0:1600} $script]
} -result {1 1}

test eye-missing {a missing file fails} -body {
    eye_plot::read [file join [temporaryDirectory] no_such_eye.txt]
} -returnCodes error -match glob -result {plot_eye: no trace file*}

test eye-garbled {a garbled file fails} -body {
    eye_plot::read [file join $root tests cases garbled_trace.txt]
} -returnCodes error -match glob -result {*is not 'time value'*}

test eye-short {a file shorter than two bit periods fails} -body {
    eye_plot::read [write_file [file join [temporaryDirectory] short_eye.txt] "0 0.01\n1e-9 -0.01\n"]
} -returnCodes error -match glob -result {*less than two bit periods*}

test eye-flat {an output that never crosses zero fails} -body {
    eye_plot::crossing_phase {0 1e-9 2e-9} {0.01 0.02 0.01}
} -returnCodes error -match glob -result {*crosses zero 0 times*}

test eye-command {the command exits non-zero on a missing run} -body {
    exec tclsh [file join $root scripts plot_eye.tcl] /nonexistent [file join [temporaryDirectory] eye.png]
} -returnCodes error -match glob -result {*no run of model at tt*}

# RENDERING
test render-png {a plot is written as a small PNG} -body {
    set png [file join [temporaryDirectory] plain.png]
    file delete -force $png
    set size [plot::render "plot x" $png test]
    list [expr {$size > 1000 && $size < 100000}] [file exists $png.part]
} -result {1 0}

test render-error {a gnuplot error fails and leaves no PNG} -body {
    set png [file join [temporaryDirectory] broken.png]
    file delete -force $png
    catch {plot::render "plot \$missing using 1:2" $png test} message
    list [string match {test: gnuplot failed*} $message] [file exists $png] [file exists $png.part]
} -result {1 0 0}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] *]
cleanupTests
file delete -force [temporaryDirectory]
