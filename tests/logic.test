package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tb sar_tb.tcl]
source [file join $root flow sar_flow.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# BENCH LOGS
test bench-pass {a clean bench log gives no failure} -body {
    list [sar_tb::log_figure [case sar_tb_pass.log] failures] [sar_tb::log_failures [case sar_tb_pass.log]]
} -result {0 {}}

test bench-fail {failed checks are counted and their lines kept} -body {
    list [sar_tb::log_figure [case sar_tb_fail.log] failures] [llength [sar_tb::log_failures [case sar_tb_fail.log]]]
} -result {2 2}

test bench-reset {the reset count is read from its own line} -body {
    sar_tb::log_figure [case sar_reset_four.log] unknown_outputs
} -result 4

test bench-garbled {a garbled count fails} -body {
    sar_tb::log_figure [case sar_tb_garbled.log] failures
} -returnCodes error -match glob -result {garbled line*}

test bench-twice {two count lines fail} -body {
    sar_tb::log_figure [case sar_tb_twice.log] failures
} -returnCodes error -match glob -result {2 lines*}

test bench-absent {a log without the count fails} -body {
    sar_tb::log_figure [case sar_tb_pass.log] unknown_outputs
} -returnCodes error -match glob -result {0 lines*}

test bench-missing {a missing log fails} -body {
    sar_tb::log_figure [case no_such.log] failures
} -returnCodes error -match glob -result {missing log*}

test bench-command {the command fails without its run folder} -body {
    exec env -u SIGNOFF_DIR tclsh [file join $root tb sar_tb.tcl]
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

# ROUTE AND ANTENNA
test route-two {two listed violations agree with the last count} -body {
    sar_flow::route_violations [case route_drc_two.rpt] [case route_two.log]
} -result 2

test route-disagree {a report that disagrees with the log fails} -body {
    sar_flow::route_violations [case route_drc_two.rpt] [case route_antenna_three.log]
} -returnCodes error -match glob -result {*lists 2 violations against 0*}

test route-missing {a missing report fails} -body {
    sar_flow::route_violations [case no_such.rpt] [case route_two.log]
} -returnCodes error -match glob -result {missing report*}

test antenna-last {the last pin count is taken, not the larger one} -body {
    sar_flow::antenna_violations [case route_antenna_three.log]
} -result 3

test antenna-garbled {a count that is not a number fails} -body {
    sar_flow::antenna_violations [case route_antenna_garbled.log]
} -returnCodes error -match glob -result {*not an integer*}

test antenna-absent {a log without a count fails} -body {
    sar_flow::antenna_violations [case route_two.log]
} -returnCodes error -match glob -result {no antenna count*}

# DRC
test drc-two {two items agree with the deck's total} -body {
    sar_flow::drc_violations [case drc_two.lyrdb] [case drc_two.log]
} -result 2

test drc-unfinished {a deck that did not print its total fails} -body {
    sar_flow::drc_violations [case drc_two.lyrdb] [case drc_unfinished.log]
} -returnCodes error -match glob -result {no DRC total*}

test drc-truncated {a truncated database fails} -body {
    sar_flow::drc_violations [case drc_truncated.lyrdb] [case drc_two.log]
} -returnCodes error -match glob -result {*not a whole report database*}

# SLACK
test slack-hold {the hold slack is taken when it is the smaller} -body {
    sar_flow::corner_slack [case sta_slow.log] slow
} -result 0.3504

test slack-setup-worst {a negative setup slack is taken with its sign} -body {
    sar_flow::corner_slack [case sta_fast_setup_worst.log] fast
} -result -0.2500

test slack-hold-worst {a negative hold slack is taken with its sign} -body {
    sar_flow::corner_slack [case sta_fast_hold_worst.log] fast
} -result -0.1200

test slack-corner {a log of the other corner fails} -body {
    sar_flow::corner_slack [case sta_slow.log] fast
} -returnCodes error -match glob -result {no single setup slack for fast*}

test slack-untimed {an unconstrained slack fails} -body {
    sar_flow::corner_slack [case sta_untimed.log] slow
} -returnCodes error -match glob -result {*not a timed figure*}

test slack-no-hold {a log without the hold slack fails} -body {
    sar_flow::corner_slack [case sta_no_hold.log] slow
} -returnCodes error -match glob -result {no single hold slack*}

cleanupTests
