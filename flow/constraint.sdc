# clk_ctl at its fastest, 600 MHz divided by 8
create_clock -name clk_ctl -period 13.333 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk_ctl]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DETECTOR AND MONITOR INPUTS
# Each goes through a two-flop synchroniser, so it only needs to reach the first flop.
set flags [get_ports {clk_lost vhigh vlow early late duty_high harm_high}]
set_input_delay 1.0 -clock clk_ctl $flags

# RESET
set_input_delay 2.0 -clock clk_ctl [get_ports rst_n]

# REGISTER PORT
# Synchronous to clk_ctl at the IP's edge: 40 % of the period outside on each side.
set_input_delay 5.3 -clock clk_ctl [get_ports {reg_addr* reg_wdata* reg_write}]
set_output_delay 5.3 -clock clk_ctl [get_ports {reg_rdata*}]

# ANALOG CONTROLS
set_output_delay 2.0 -clock clk_ctl [get_ports {band* trim* gate mode preset pump_en locked cal_fail}]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
