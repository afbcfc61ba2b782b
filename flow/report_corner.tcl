set corner $env(REPORT_CORNER)

read_db $env(REPORT_RESULTS)/6_final.odb
read_liberty $env(REPORT_LIB)
read_sdc $env(REPORT_SDC)
read_spef $env(REPORT_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# The reset is asynchronous, so its recovery and removal count with setup and hold.
sta::set_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "slack $corner setup [format %.4f [sta::worst_slack -max]]"
puts "slack $corner hold [format %.4f [sta::worst_slack -min]]"
