# one corner's Liberty alone, on the routed and extracted block
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
