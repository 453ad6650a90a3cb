# Range control constraints
current_design range_ctrl

# control clock, 50 MHz
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# pin drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n sel_high sel_low enable}]
set_load 0.01 [all_outputs]

# sel_high, sel_low, rst_n and enable are asynchronous, and each one enters a two-flop
# synchroniser (rst_n and enable through the clears of their own pairs). Their paths to the
# first stage are only bounded, to leave the synchroniser most of a cycle, and have no hold
# check. The zero input delay ties them to clk, so that no endpoint is left unconstrained.
# enable low also raises settling with no clock, through the pair's clear and the wake
# flag's set. OpenSTA leaves clear and set arcs untimed by default, so that path is not
# checked here. With those arcs enabled it takes 2.6 ns on the routed block at
# ss_100C_1v60 and 0.85 ns at ff_n40C_1v95.
set async_inputs [get_ports {rst_n sel_high sel_low enable}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs, with 16 ns of the cycle left to the tap drivers and the ADC
set_output_delay 4.0 -max -clock clk [all_outputs]
set_output_delay 0.0 -min -clock clk [all_outputs]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
