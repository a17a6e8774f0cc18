current_design cal_fsm

# CLOCK
# cal_clk is the LO divided by 8, so 120 MHz at 960 MHz
create_clock -name cal_clk -period 8.333 [get_ports cal_clk]
set_clock_uncertainty 0.1 [get_clocks cal_clk]

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]

# The detector latches move at an LO edge whose phase to cal_clk is free, and either sample is right to one LSB, so these delays only bound the paths like a register's.
set_input_delay -clock cal_clk -max 2.0 [get_ports {pd_early pd_guard}]
set_input_delay -clock cal_clk -min 0.2 [get_ports {pd_early pd_guard}]

# rst_n is released into the search only through the two-register synchroniser.
set_false_path -from [get_ports rst_n]

# OUTPUTS
set_output_delay -clock cal_clk -max 2.0 [all_outputs]
set_output_delay -clock cal_clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
