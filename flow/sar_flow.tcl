namespace eval sar_flow {

    # REPORT PARSERS
    # Each one raises an error when its input is missing or not in the form it
    # expects, so that no count or slack can read as zero by accident.

    proc read_text {path} {
        if {![file isfile $path]} {
            error "missing report $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # TritonRoute lists one "violation type:" entry for each violation in its
    # report, which must agree with the last count in its log.
    proc route_violations {report log} {
        set count [regexp -all -line {^\s*violation type:} [read_text $report]]
        set found [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\S+)\.$} [read_text $log]]
        if {[llength $found] == 0} {
            error "no violation count in $log"
        }
        set last [lindex $found end]
        if {$last ne $count} {
            error "$report lists $count violations against $last in $log"
        }
        return $count
    }

    # The last check_antennas of detailed routing gives the final count.
    proc antenna_violations {path} {
        set text [read_text $path]
        set found [regexp -all -inline -line {ANT-0001\]\s+Found\s+(\S+)\s+pin violations} $text]
        if {[llength $found] == 0} {
            error "no antenna count in $path"
        }
        set count [lindex $found end]
        if {![string is integer -strict $count]} {
            error "antenna count '$count' in $path is not an integer"
        }
        return $count
    }

    # The deck prints its total at the end of its log, and the database must hold
    # as many items as that total.
    proc drc_violations {lyrdb log} {
        set text [read_text $log]
        if {![regexp -line {^Number of DRC errors: (\S+)$} $text -> total] || ![string is integer -strict $total]} {
            error "no DRC total in $log"
        }
        set text [read_text $lyrdb]
        if {![regexp {<report-database>.*<top-cell>cal_ctrl</top-cell>.*</report-database>} $text]} {
            error "$lyrdb is not a whole report database of cal_ctrl"
        }
        set items [regexp -all {<item>} $text]
        if {$items != $total} {
            error "$lyrdb holds $items items against the total of $total in $log"
        }
        return $total
    }

    # report_corner.tcl prints "slack CORNER setup|hold VALUE" once for each check.
    proc corner_slack {path corner} {
        set text [read_text $path]
        set worst ""
        foreach check {setup hold} {
            set found [regexp -all -inline -line "^slack $corner $check (\\S+)\$" $text]
            if {[llength $found] != 2} {
                error "no single $check slack for $corner in $path"
            }
            set value [lindex $found 1]
            if {![string is double -strict $value] || abs($value) > 1e6} {
                error "$check slack '$value' for $corner in $path is not a timed figure"
            }
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
        return $worst
    }

    # FLOW
    proc run_logged {log args} {
        if {[catch {exec {*}$args >& $log} message]} {
            puts stderr "sar_flow: [lindex $args 0] failed, see $log"
            exit 1
        }
    }

    proc main {} {
        global env

        foreach name {SIGNOFF_DIR FLOW_HOME} {
            if {![info exists env($name)]} {
                puts stderr "sar_flow: $name is not set"
                exit 1
            }
        }
        set root [pwd]
        # A run left in the folder would let make skip every step.
        set work [file normalize $env(SIGNOFF_DIR)/orfs]
        file delete -force $work
        file mkdir $work
        set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
        set results $work/results/ihp-sg13g2/cal_ctrl/base
        set reports $work/reports/ihp-sg13g2/cal_ctrl/base
        set logs $work/logs/ihp-sg13g2/cal_ctrl/base

        # The flow runs from the work folder, because its extraction writes a file
        # into the current directory.
        set env(PYTHONDONTWRITEBYTECODE) 1
        cd $work
        run_logged $work/flow.log make -f $env(FLOW_HOME)/Makefile FLOW_HOME=$env(FLOW_HOME) \
            DESIGN_CONFIG=$root/flow/config.mk FLORGA_ROOT=$root WORK_HOME=$work NUM_CORES=2 finish

        # DRC
        # The deck's global density rules are left out. They bind the whole chip
        # after its fill, and this block alone is far below their minimum densities.
        run_logged $work/drc.log klayout -b -zz -r $platform/drc/sg13g2_minimal.lydrc \
            -rd in_gds=$results/6_final.gds -rd report_file=$work/drc.lyrdb -rd threads=1 \
            -rd densityRules=false

        # TIMING
        # One corner is loaded in each session, with the derate of the SDC.
        set slack {}
        foreach {corner lib} [list slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib] {
            set env(REPORT_CORNER) $corner
            set env(REPORT_LIB) $platform/lib/$lib
            set env(REPORT_RESULTS) $results
            set env(REPORT_SDC) $root/flow/cal_ctrl.sdc
            run_logged $work/sta_$corner.log openroad -exit -no_init -threads 1 $root/flow/report_corner.tcl
            if {[catch {dict set slack $corner [corner_slack $work/sta_$corner.log $corner]} message]} {
                puts stderr "sar_flow: $message"
                exit 1
            }
        }
        cd $root

        # FIGURES
        if {[catch {
            set route [route_violations $reports/5_route_drc.rpt $logs/5_2_route.log]
            set antenna [antenna_violations $logs/5_2_route.log]
            set drc [drc_violations $work/drc.lyrdb $work/drc.log]
        } message]} {
            puts stderr "sar_flow: $message"
            exit 1
        }
        puts "route violations: $route, antenna violations: $antenna, DRC violations: $drc"
        puts "violations = [expr {$route + $antenna + $drc}]"
        puts "slack_slow_ns = [format %.3f [dict get $slack slow]]"
        puts "slack_fast_ns = [format %.3f [dict get $slack fast]]"
    }

}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    sar_flow::main
}
