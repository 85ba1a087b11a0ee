set results $::env(RESULTS)
set libraries $::env(PLATFORM_DIR)/lib

define_corners slow fast
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_cmd_units -time ns

# CHECKS
check_setup -verbose
puts "flow figure routed [expr {[design_is_routed] ? 1 : 0}]"
puts "flow figure endpoints [llength [sta::endpoints]]"
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
  report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
  puts "flow figure setup $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "flow figure hold $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
puts "flow figure antennas [check_antennas]"
