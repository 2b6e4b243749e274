current_design cradig_seq

set clk_period 250.0
source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORTS
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 50.0 [get_ports {start lownoise}]
set_input_delay {*}$outside -min 0.0 [get_ports {start lownoise}]

# latched_gain moves after the falling-edge strobe and is taken on the next rising edge.
set_input_delay {*}$outside -clock_fall -max 20.0 [get_ports latched_gain]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports latched_gain]

# rst_n and pd_req are asynchronous and each enters a two-stage synchroniser, so they keep a bound
# and no hold check.
set_input_delay {*}$outside 0.0 [get_ports {rst_n pd_req}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n pd_req}]
set_false_path -hold -from [get_ports {rst_n pd_req}]

# The core's drivers must have settled by the falling edge, where the comparator decides.
set_output_delay {*}$outside -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
