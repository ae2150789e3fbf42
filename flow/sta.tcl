read_liberty $::env(BANDCAL_LIB)
read_db $::env(BANDCAL_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BANDCAL_RC_RULES)
write_spef $::env(BANDCAL_SPEF)
read_spef $::env(BANDCAL_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the sdc measures the built tree for its port budgets
set ::clock_tree_built 1
read_sdc $::env(BANDCAL_SDC)
set_propagated_clock [all_clocks]

puts "==== setup"
report_checks -path_delay max -group_path_count 5 -format end -digits 4
puts "==== hold"
report_checks -path_delay min -group_path_count 5 -format end -digits 4
puts "==== unconstrained"
check_setup -verbose -unconstrained_endpoints
puts "==== cells"
report_cell_usage
puts "==== area"
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "core area %.3f um^2" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
puts "==== end"
