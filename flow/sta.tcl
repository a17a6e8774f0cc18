read_db $env(RESULTS_DIR)/6_final.odb
read_liberty $env(LIBERTY)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS_DIR)/6_final.spef

# TIMING
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay min_max -format full_clock_expanded
puts "setup_slack [sta::worst_slack -max]"
puts "hold_slack [sta::worst_slack -min]"

# POWER
set_power_activity -input -activity 0.1 -duty 0.5
report_power
puts "power [lindex [sta::design_power [sta::cmd_scene]] 3]"
