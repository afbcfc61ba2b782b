#!/usr/bin/env tclsh
# tia_ac writes its clock-low sweep as frequency in Hz and the differential
# transimpedance in dBohm.

source [file join [file dirname [info script]] plot.tcl]

namespace eval zt {
    variable from 1e6
    variable to 2e10
    variable zt_min 66
    variable bw_min 800e6
}

# {corner frequencies dbohm} for each corner
proc zt::read {run corners} {
    variable from
    variable to
    set curves {}
    foreach corner $corners {
        set dir [plot::run_dir $run tia_ac $corner plot_zt]
        lassign [plot::curve [file join $dir tia_ac_zt.txt] $from $to plot_zt] xs ys
        lappend curves [list $corner $xs $ys]
    }
    return $curves
}

proc zt::script {curves} {
    variable from
    variable to
    variable zt_min
    variable bw_min
    lassign [plot::lines [lmap curve $curves {
        lassign $curve corner xs ys
        list $xs $ys $corner
    }]] data command
    set lines [list $data]

    # LIMITS
    lappend lines \
        "set arrow from graph 0, first $zt_min to graph 1, first $zt_min nohead dt 2 lc rgb '#555555'" \
        "set arrow from $bw_min, graph 0 to $bw_min, graph 1 nohead dt 2 lc rgb '#555555'" \
        "set label '$zt_min dBohm' at graph 0.98, first $zt_min right offset 0,0.7 tc rgb '#555555'" \
        "set label '[format %g [expr {$bw_min / 1e6}]] MHz' at $bw_min, graph 0.05 offset 0.5,0 tc rgb '#555555'"

    # AXES
    lappend lines {*}[plot::frequency_axis $from $to] \
        "set ylabel 'transimpedance (dBohm)'" \
        "set key bottom left" \
        $command
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "plot_zt.tcl"} {
    plot::main plot_zt {plot_zt.tcl RUN_DIR PNG [CORNER,...]} {2 3} {
        lassign $argv run png
        set curves [zt::read $run [plot::corner_list [lrange $argv 2 end] plot_zt]]
        plot::render [zt::script $curves] $png plot_zt
    }
}
