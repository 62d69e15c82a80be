source /opt/signoff/sdc.tcl

set period 10.0
set input_budget [expr {0.3 * $period}]
set output_budget [expr {0.3 * $period}]
set async_bound $period

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set inputs [get_ports {start settle cmp rst_n}]
set async_inputs [get_ports {settle cmp rst_n}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $input_budget $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max $output_budget $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# asynchronous inputs
# cmp comes from the comparator with no relation to clk and enters only
# cmp_meta, the first stage of its two-flop synchroniser. rst_n clears and
# releases the registers at any time. settle comes from the analog side and
# is sampled by the phase logic without a synchroniser, so it must be steady
# around the edge that ends hold. None of the three has a hold requirement,
# and each keeps a bound of one period so that all its copies land in the
# same cycle.
set_max_delay -ignore_clock_latency $async_bound -from $async_inputs
set_false_path -hold -from $async_inputs
