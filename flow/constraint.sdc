current_design santrimsar_ctrl

# ports of the one-vector interface
set clock_port [get_ports {in[0]}]
set reset_port [get_ports {in[1]}]
set decisions [get_ports {in[2] in[3] in[4] in[5]}]
set controls [get_ports {out[*]}]

create_clock -name clk -period 5.0 $clock_port
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $controls

# comparator decisions are held by their SR latches from the falling edge
# plus at most 1.8 ns of decision time until the next falling edge
set_input_delay -clock clk -max 4.3 $decisions
set_input_delay -clock clk -min 2.5 $decisions

# the clock block retimes every control on the next rising edge and needs
# 1 ns of setup
set_output_delay -clock clk -max 1.0 $controls
set_output_delay -clock clk -min 0.0 $controls

# the reset is asynchronous and released through the two-stage synchroniser,
# so it keeps a one-period bound and no hold check
set_input_delay -clock clk 0.0 $reset_port
set_max_delay -ignore_clock_latency -from $reset_port 5.0
set_false_path -hold -from $reset_port
