# CLOCKS
create_clock -name win_e -period 10.0 [get_ports win_e]
create_clock -name sclk -period 40.0 [get_ports sclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# FRAME PORTS
# DOUT is stable from 5.4 ns before to 2.2 ns after each WIN_E rise at the pin.
set_input_delay -clock win_e -max 4.6 [get_ports dout]
set_input_delay -clock win_e -min 2.2 [get_ports dout]
set_output_delay -clock win_e -max 2.0 [get_ports done]
set_output_delay -clock win_e -min 0.0 [get_ports done]

# READ-OUT PORTS
set_output_delay -clock sclk -max 10.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

# STATIC AND ASYNCHRONOUS INPUTS
# LONG is set before the reset is released and held for the whole count, so
# it starts no timed path.
set_false_path -from [get_ports long_count]

# The tester releases RST_N away from the edges of both clocks. Its release
# must reach every register within 5 ns, half a frame, and has no hold check.
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# FRAME TO READ-OUT CROSSING
# The count and DONE are frozen while DONE is high, and the tester starts SCLK
# only once it has seen DONE, so the read-out takes them without a
# synchroniser. They must settle within half an SCLK period, with no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_clocks win_e] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks win_e] -to [get_clocks sclk]
