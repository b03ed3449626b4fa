foreach liberty $::env(SLACK_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(SLACK_RESULTS)/6_final.odb
read_sdc $::env(SLACK_SDC)
read_spef $::env(SLACK_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# an unclocked register or an unconstrained port would drop out of the slack
with_output_to_variable problems { check_setup -verbose }
if { $problems ne "" } {
  puts -nonewline $problems
  puts "check_setup is not clean"
  exit 1
}

foreach library [get_libs *] {
  puts "liberty [get_name $library]"
}
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
