read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# constraints and derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# Missing constraints would leave paths untimed and the slack too good.
sta::redirect_file_begin $::env(FLOW_CHECK_REPORT)
check_setup -verbose
sta::redirect_file_end

# slack
sta::redirect_file_begin $::env(FLOW_SETUP_REPORT)
report_checks -path_delay max -group_path_count 3 -digits 3 -format full_clock_expanded
sta::redirect_file_end
sta::redirect_file_begin $::env(FLOW_HOLD_REPORT)
report_checks -path_delay min -group_path_count 3 -digits 3 -format full_clock_expanded
sta::redirect_file_end

# antennas
if {[info exists ::env(FLOW_ANTENNA_REPORT)]} {
    check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)
}
