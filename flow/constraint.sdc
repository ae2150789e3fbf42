current_design tetlo_bandcal

set ref_period 31.25
set div_period 20.0

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name div_out -period $div_period [get_ports div_out]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the clocks are asynchronous. each crossing keeps a bound on its data path in place of
# clock groups, which would leave the enable synchroniser and the count read untimed
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div_out] $div_period
set_max_delay -ignore_clock_latency -from [get_clocks div_out] -to [get_clocks clk_ref] $div_period
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_out]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks clk_ref]

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the mean register clock arrival, once the tree is built
source /opt/signoff/sdc.tcl
set ref_arrival [at_mean_arrival clk_ref]
set data_inputs [get_ports {rst_n start target[*]}]
set_input_delay {*}$ref_arrival -max [expr {0.2 * $ref_period}] $data_inputs
set_input_delay {*}$ref_arrival -min 0.0 $data_inputs
set_output_delay {*}$ref_arrival -max [expr {0.2 * $ref_period}] [all_outputs]
set_output_delay {*}$ref_arrival -min 0.0 [all_outputs]
