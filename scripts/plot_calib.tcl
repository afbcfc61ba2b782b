#!/usr/bin/env tclsh
# The untrimmed offset is printed with its sign and the trimmed one as a
# magnitude, so both are drawn as magnitudes.

source [file join [file dirname [info script]] plot.tcl]

namespace eval calib {
    variable limit_mv 10
}

# Sample numbers of one corner, in order; samples are run folders CORNER_sample_N
proc calib::samples {run corner} {
    set numbers {}
    foreach dir [glob -nocomplain -directory [file join $run spec calib_mm] -types d ${corner}_sample_*] {
        if {[regexp "^${corner}_sample_(\\d+)\$" [file tail $dir] -> number]} {
            lappend numbers $number
        }
    }
    if {[llength $numbers] == 0} {
        error "plot_calib: no calib_mm sample at $corner in $run"
    }
    return [lsort -integer $numbers]
}

# {corner {{sample untrimmed trimmed} ...}} for each corner, magnitudes in mV
proc calib::read {run corners} {
    set groups {}
    foreach corner $corners {
        set rows {}
        foreach number [samples $run $corner] {
            set log [file join [plot::run_dir $run calib_mm ${corner}_sample_$number plot_calib] run.log]
            set untrimmed [plot::figure $log offset_untrim_mv plot_calib]
            set trimmed [plot::figure $log offset_trim_mv plot_calib]
            if {$trimmed < 0} {
                error "plot_calib: offset_trim_mv in $log is negative: $trimmed"
            }
            lappend rows [list $number [expr {abs($untrimmed)}] $trimmed]
        }
        lappend groups [list $corner $rows]
    }
    return $groups
}

# Largest magnitude of either kind, for the vertical range
proc calib::largest {groups} {
    set most 0.0
    foreach group $groups {
        foreach row [lindex $group 1] {
            set most [expr {max($most, [lindex $row 1], [lindex $row 2])}]
        }
    }
    return $most
}

# Samples are placed side by side, one group per corner with a gap between groups
proc calib::script {groups} {
    variable limit_mv
    set untrimmed {}
    set trimmed {}
    set tics {}
    set x 0
    foreach group $groups {
        lassign $group corner rows
        set first [expr {$x + 1}]
        foreach row $rows {
            incr x
            lappend untrimmed "$x [lindex $row 1]"
            lappend trimmed "$x [lindex $row 2]"
        }
        lappend tics "'$corner' [expr {($first + $x) / 2.0}]"
        incr x
    }
    set top [expr {1.15 * max($limit_mv, [largest $groups])}]

    set lines [list \
        "\$untrimmed << EOD" {*}$untrimmed EOD \
        "\$trimmed << EOD" {*}$trimmed EOD]

    # LIMIT
    lappend lines \
        "set arrow from graph 0, first $limit_mv to graph 1, first $limit_mv nohead dt 2 lc rgb '#555555'" \
        "set rmargin 8" \
        "set label '$limit_mv mV' at graph 1, first $limit_mv left offset 0.5,0 tc rgb '#555555'"

    # AXES
    lappend lines \
        "set xrange \[0:$x\]" \
        "set yrange \[0:$top\]" \
        "set xtics ([join $tics {, }]) scale 0" \
        "set grid noxtics ytics" \
        "set xlabel 'mismatch samples by corner'" \
        "set ylabel 'output offset magnitude (mV)'" \
        "set key above horizontal" \
        "plot \$untrimmed using 1:2 with points pt 6 ps 1.2 lc rgb '[plot::colour 2]' title 'untrimmed', \\" \
        "     \$trimmed using 1:2 with points pt 7 ps 1.0 lc rgb '[plot::colour 0]' title 'trimmed'"
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "plot_calib.tcl"} {
    plot::main plot_calib {plot_calib.tcl RUN_DIR PNG [CORNER,...]} {2 3} {
        lassign $argv run png
        set groups [calib::read $run [plot::corner_list [lrange $argv 2 end] plot_calib]]
        plot::render [calib::script $groups] $png plot_calib
    }
}
