namespace eval sar_tb {

    # LOG PARSER
    # A figure counts only from a log that holds exactly one line "NAME = N" with
    # N a whole number, so a crash or a garbled line never reads as zero.
    proc log_figure {path name} {
        if {![file isfile $path]} {
            error "missing log $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        set lines [regexp -all -inline -line "^$name = .*\$" $text]
        if {[llength $lines] != 1} {
            error "[llength $lines] lines '$name = ...' in $path, expected one"
        }
        if {![regexp "^$name = (\[0-9\]+)\$" [lindex $lines 0] -> value]} {
            error "garbled line '[lindex $lines 0]' in $path"
        }
        return $value
    }

    # Lines of failed checks, as the bench prints them.
    proc log_failures {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return [regexp -all -inline -line {^FAIL .*$} $text]
    }

    # RUNS
    proc run_logged {log args} {
        if {[catch {exec {*}$args >& $log}]} {
            return 0
        }
        return 1
    }

    proc main {} {
        global env

        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "sar_tb: SIGNOFF_DIR is not set"
            exit 1
        }
        set root [pwd]
        set work [file normalize $env(SIGNOFF_DIR)]
        file mkdir $work
        set rtl $root/rtl/cal_ctrl.sv

        # MAIN BENCH IN VERILATOR
        if {![run_logged $work/sar_tb_build.log verilator --binary --timing -j 2 --timescale 1ns/1ps \
                  --top-module sar_tb -Mdir $work/sar_tb_obj -o sar_tb $rtl $root/tb/sar_tb.sv]} {
            puts stderr "sar_tb: Verilator failed, see $work/sar_tb_build.log"
            exit 1
        }
        if {![run_logged $work/sar_tb.log $work/sar_tb_obj/sar_tb]} {
            puts stderr "sar_tb: the bench stopped, see $work/sar_tb.log"
            exit 1
        }

        # RESET TEST IN ICARUS
        # The test itself exits non-zero when an output is unknown, and its count
        # is still printed before the script fails.
        if {![run_logged $work/sar_reset_build.log iverilog -g2012 -o $work/sar_reset.vvp $rtl \
                  $root/tb/sar_reset_tb.sv]} {
            puts stderr "sar_tb: Icarus failed, see $work/sar_reset_build.log"
            exit 1
        }
        set reset_passed [run_logged $work/sar_reset.log vvp -n $work/sar_reset.vvp]

        # FIGURES
        if {[catch {
            set failures [log_figure $work/sar_tb.log failures]
            set unknown [log_figure $work/sar_reset.log unknown_outputs]
        } message]} {
            puts stderr "sar_tb: $message"
            exit 1
        }
        foreach line [log_failures $work/sar_tb.log] {
            puts $line
        }
        puts "failures = $failures"
        puts "unknown_outputs = $unknown"
        if {!$reset_passed} {
            puts stderr "sar_tb: the reset test failed, see $work/sar_reset.log"
            exit 1
        }
    }

}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    sar_tb::main
}
