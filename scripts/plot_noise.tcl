#!/usr/bin/env tclsh
# tia_noise writes the output noise density over the mid-band transimpedance,
# frequency in Hz and A/rtHz.

source [file join [file dirname [info script]] plot.tcl]

namespace eval noise_plot {
    variable from 1e6
    variable to 800e6
    variable tolerance 0.05
    variable step 0.06  ;# one point of a 40-a-decade sweep
}

# RMS density over the band that the bench integrates, trapezoidal in frequency
proc noise_plot::rms {xs ys band} {
    set power 0.0
    foreach f0 [lrange $xs 0 end-1] f1 [lrange $xs 1 end] d0 [lrange $ys 0 end-1] d1 [lrange $ys 1 end] {
        set power [expr {$power + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($power / $band)}]
}

# {corner frequencies densities figure} for each corner, in Hz, A/rtHz and pA/rtHz.
# The curve must give back the bench's own figure, so that the legend and the
# curve come from the same run and the same scaling.
proc noise_plot::read {run corners} {
    variable from
    variable to
    variable tolerance
    variable step
    set curves {}
    foreach corner $corners {
        set dir [plot::run_dir $run tia_noise $corner plot_noise]
        set path [file join $dir tia_noise_density.txt]
        lassign [plot::curve $path $from $to plot_noise $step] xs ys
        set figure [plot::figure [file join $dir run.log] in_pa_rthz plot_noise]
        set rms [expr {1e12 * [rms $xs $ys $to]}]
        if {$figure <= 0 || abs($rms - $figure) > $tolerance * $figure} {
            error "plot_noise: $path integrates to [format %.3g $rms] pA/rtHz, but the run printed in_pa_rthz = $figure"
        }
        lappend curves [list $corner $xs $ys $figure]
    }
    return $curves
}

proc noise_plot::script {curves} {
    variable from
    variable to
    lassign [plot::lines [lmap curve $curves {
        lassign $curve corner xs ys figure
        list $xs $ys [format "%s, %.1f pA/rtHz" $corner $figure]
    }] 1e12] data command
    set lines [list $data]

    # AXES
    lappend lines {*}[plot::frequency_axis $from $to] \
        "set yrange \[0:*\]" \
        "set ylabel 'input noise current density (pA/rtHz)'" \
        "set key top right" \
        $command
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "plot_noise.tcl"} {
    plot::main plot_noise {plot_noise.tcl RUN_DIR PNG [CORNER,...]} {2 3} {
        lassign $argv run png
        set curves [noise_plot::read $run [plot::corner_list [lrange $argv 2 end] plot_noise]]
        plot::render [noise_plot::script $curves] $png plot_noise
    }
}
