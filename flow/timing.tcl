# Routed timing at one corner
set results $::env(RESULTS_DIR)
read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Worst paths
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -violators
report_design_area
check_setup -verbose

# Delays for gate-level simulation
write_sdf -no_timestamp -no_version -divider . $::env(SDF_FILE)

# Figures
puts [format "worst_setup_ns %.3f" [sta::worst_slack -max]]
puts [format "worst_hold_ns %.3f" [sta::worst_slack -min]]
