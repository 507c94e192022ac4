current_design sith_trim

create_clock -name clk -period 20 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# analog drivers and loads
# each output drives an inverter through 2 kohm, taken as 20 fF at the pin
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.020 [all_outputs]

# comparator, launched at the rising edge and read at the falling edge
# the latch regenerates slowly on a small overdrive, so it gets 5 of the 10 ns
set_input_delay -clock clk -max 5.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [get_ports cmp]

# cell phase from the divider
# sith_clk drives ph 0.29 ns (ff) to 0.59 ns (ss) after clk, so the minimum sits
# just below and the hold check keeps ph_q from taking the new level
set_input_delay -clock clk -max 1.0 [get_ports ph]
set_input_delay -clock clk -min 0.25 [get_ports ph]

# reset
# asynchronous, and its release passes the synchronizer, so only the delay to
# the register resets is bounded
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# bias ready
# asynchronous and slow, taken through a two-flop synchronizer on ph ticks
set_input_delay -clock clk 0 [get_ports bias_ready]
set_false_path -from [get_ports bias_ready]

# analog controls
# the analog side takes these as changing at the edge, so they must settle
# within 4 ns, a fifth of the period
set_output_delay -clock clk -max 16.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
