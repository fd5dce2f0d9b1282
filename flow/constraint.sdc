current_design altshift_sequencer

create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# the comparator decides after the falling edge and is read at the next rising one
set_input_delay -clock clk -clock_fall 20 [get_ports dout]
set_input_delay -clock clk 5 [get_ports rst_n]

# the outputs drive the bottom-plate drivers, switches and the comparator's trim
set_output_delay -clock clk 5 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {dout rst_n}]
