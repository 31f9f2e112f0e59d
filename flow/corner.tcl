# ----------------------------------------------------------------------------
# corner.tcl  routed tdc_logic timed at one corner alone
# ----------------------------------------------------------------------------

foreach library $::env(CORNER_LIB) {
  read_liberty $library
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

set report $::env(REPORT)
write_sdc -digits 4 $report.sdc
check_setup -verbose > $report.setup
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 > $report.max
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 > $report.min
report_worst_slack -max -digits 4 > $report.slack
report_worst_slack -min -digits 4 >> $report.slack
