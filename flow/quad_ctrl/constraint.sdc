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
# outputs may move right at that edge, so the hold side has no budget of its own. The
# clears through burst and rst_n are timed this way too, as recovery and removal checks.
set outside [at_mean_arrival clk]
set inputs [list [get_ports burst] [get_ports rst_n] [get_ports {trim_code[*]}]]
set_input_delay {*}$outside -max $io_budget $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
