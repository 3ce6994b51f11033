# quad_ctrl at 20 MHz, read by the flow and by flow/control_flow.py
source /opt/signoff/sdc.tcl

set clk_period 50.0
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# Board-side drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the registers' mean clock arrival once the tree is built. Inputs and
# outputs may move right at that edge, so the hold side has no budget of its own.
set outside [at_mean_arrival clk]
set inputs [get_ports {trim_code[*]}]
set_input_delay {*}$outside -max $io_budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# burst and rst_n come from outside the clock domain and clear the registers asynchronously;
# burst is then taken in through the two-stage synchroniser. Their input delay names no clock.
set asynchronous [get_ports {burst rst_n}]
set_input_delay 0.0 $asynchronous

# Each clear and its release reach the registers within the input budget, clock latency aside,
# as a clocked input's would.
set_max_delay $io_budget -ignore_clock_latency -from $asynchronous -to [all_registers]

# An asynchronous input may change at any time, so no hold or removal check applies to it.
set_false_path -hold -from $asynchronous
