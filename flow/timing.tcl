# DESIGN
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef
# The design's own SDC, because the flow's copies lack the gating check
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# CHECKS
puts "=== check_setup"
check_setup -verbose
puts "=== end"

report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_checks -path_delay max -group_path_count 20 -format end
report_checks -path_delay min -group_path_count 20 -format end

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

write_sdc $::env(TIMING_APPLIED_SDC)
