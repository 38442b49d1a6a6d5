current_design cuspa_ctrl

create_clock -name clk -period 1000.0 [get_ports clk]
set_clock_uncertainty -setup 2.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# pd from the comparator latch is cleared at the falling edge and settles at the latest 50 ns before the rising edge
set_input_delay -clock clk -max 950.0 [get_ports pd]
set_input_delay -clock clk -min 500.0 [get_ports pd]

# frame_len and range are static and rst_n is released at a rising edge, so all are given half a slot
set_input_delay -clock clk -max 500.0 [get_ports {frame_len[*] range rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {frame_len[*] range rst_n}]

set_output_delay -clock clk -max 500.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
