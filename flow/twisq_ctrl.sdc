# twisq_ctrl and the pair's twisq_ctrl_iq: 32 MHz conversion clock
current_design $::env(DESIGN_NAME)

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads, as in the channel
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK RST_N RANGE}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports CMP*]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the registers' mean clock arrival once the tree is built (the flow
# sources this file again after clock tree synthesis, with ::clock_tree_built set).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# RANGE comes from the AGC's registers, and the outputs go to the AGC and the ramp, all in this
# clock domain. Each side gets a third of the period.
set_input_delay {*}$outside -max [expr {$clk_period / 3}] [get_ports RANGE]
set_input_delay {*}$outside -min 0 [get_ports RANGE]
set_output_delay {*}$outside -max [expr {$clk_period / 3}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# CMP (CMP_I and CMP_Q in the pair) comes from a free-running comparator and goes only to the first
# stage of its synchroniser.
# RST_N can be released at any time and goes only to the clears of the reset synchroniser. Each
# starts from a zero input delay, so the timer sees the path, and gets a 2 ns bound to the registers
# in place of a budget, with no hold or removal check.
set_input_delay 0 -clock clk [get_ports {CMP* RST_N}]
set_max_delay 2 -ignore_clock_latency -from [get_ports {CMP* RST_N}] -to [all_registers]
set_false_path -hold -from [get_ports {CMP* RST_N}]
