#!/usr/bin/env tclsh
# model_eye.txt holds the time from the start of the first counted bit in
# seconds and the model's differential output in volts.

source [file join [file dirname [info script]] plot.tcl]

namespace eval eye_plot {
    variable period 800e-12
    variable pi [expr {acos(-1.0)}]
}

proc eye_plot::read {path} {
    variable period
    lassign [trace::read $path plot_eye] times values
    foreach time $times value $values {
        if {![plot::finite $time] || ![plot::finite $value]} {
            error "plot_eye: $path holds a value that is not finite: $time $value"
        }
    }
    if {[lindex $times end] - max(0.0, [lindex $times 0]) < 2 * $period} {
        error "plot_eye: $path holds less than two bit periods from time 0"
    }
    return [list $times $values]
}

# Mean phase of the zero crossings within a bit period, as a circular mean so
# that crossings on either side of the period's start do not average to its middle.
proc eye_plot::crossing_phase {times values} {
    variable period
    variable pi
    set sum_cos 0.0
    set sum_sin 0.0
    set count 0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {($v0 < 0) == ($v1 < 0) || $t1 <= $t0} continue
        set crossing [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        set angle [expr {2 * $pi * $crossing / $period}]
        set sum_cos [expr {$sum_cos + cos($angle)}]
        set sum_sin [expr {$sum_sin + sin($angle)}]
        incr count
    }
    if {$count < 2} {
        error "plot_eye: the output crosses zero $count times, too few for an eye"
    }
    set phase [expr {$period * atan2($sum_sin, $sum_cos) / (2 * $pi)}]
    return [expr {$phase < 0 ? $phase + $period : $phase}]
}

# Traces of two bit periods each, shifted so that the crossings fall at half
# and one and a half periods and the eye is centred: {shift traces}, with each
# trace a {times values} pair in seconds and volts. A trace that leaves the
# window is cut there, with an interpolated point at both ends.
proc eye_plot::fold {times values} {
    variable period
    set window [expr {2 * $period}]
    set shift [expr {[crossing_phase $times $values] - $period / 2}]
    set traces {}
    set xs {}
    set ys {}
    set last ""
    foreach time $times value $values {
        if {$time < 0} continue
        set time [expr {$time - $shift}]
        set index [expr {int(floor($time / $window))}]
        if {$last ne "" && $index != $last} {
            lassign $previous t0 v0
            set edge [expr {($last + 1) * $window}]
            set cut [expr {$v0 + ($value - $v0) * ($edge - $t0) / ($time - $t0)}]
            lappend xs $window
            lappend ys $cut
            lappend traces [list $xs $ys]
            set xs [list 0.0]
            set ys [list $cut]
        }
        lappend xs [expr {$time - $index * $window}]
        lappend ys $value
        set previous [list $time $value]
        set last $index
    }
    lappend traces [list $xs $ys]
    return [list $shift $traces]
}

proc eye_plot::script {traces} {
    variable period
    set lines [list "\$eye << EOD"]
    foreach trace $traces {
        foreach x [lindex $trace 0] y [lindex $trace 1] {
            lappend lines [format "%.5g %.5g" [expr {$x * 1e12}] [expr {$y * 1e3}]]
        }
        lappend lines ""
    }
    lappend lines EOD \
        "set xrange \[0:[expr {2 * $period * 1e12}]\]" \
        "set xtics [expr {$period * 1e12 / 4}]" \
        "set xlabel 'time (ps)'" \
        "set ylabel 'differential output (mV)'" \
        "set offsets 0, 0, graph 0.05, graph 0.05" \
        "set key off" \
        "plot \$eye using 1:2 with lines lw 1 lc rgb '#A01f4e9c'"
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "plot_eye.tcl"} {
    plot::main plot_eye {plot_eye.tcl RUN_DIR PNG [CORNER]} {2 3} {
        lassign $argv run png
        set corner [expr {[llength $argv] == 3 ? [lindex $argv 2] : "tt"}]
        if {[llength [plot::corner_list [list $corner] plot_eye]] != 1} {
            error "plot_eye: one corner only, not '$corner'"
        }
        set dir [plot::run_dir $run model $corner plot_eye]
        lassign [eye_plot::read [file join $dir model_eye.txt]] times values
        lassign [eye_plot::fold $times $values] shift traces
        plot::render [eye_plot::script $traces] $png plot_eye
    }
}
