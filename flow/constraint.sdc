current_design santrimsar_ctrl

# ports of the one-vector interface
set clock_port [get_ports {in[0]}]
set reset_port [get_ports {in[1]}]
set decisions [get_ports {in[2] in[3] in[4] in[5]}]
set mode_port [get_ports {in[6]}]
set controls [get_ports {out[*]}]

create_clock -name clk -period 5.0 $clock_port
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [list $clock_port $reset_port $mode_port]
set_load 0.01 $controls

# Each decision comes straight from the SR latch of its comparator, whose
# edges (20 to 80 %) take 0.22 ns rising and 0.11 ns falling into 10 fF at
# slow_cold. The decision time already counts that output stage, so the ports
# get its edges, slowed a little for the wire, and no driving cell.
set_input_transition -rise 0.25 $decisions
set_input_transition -fall 0.15 $decisions

# The comparators fire on the latch clock, which the clock block raises 0.5 ns
# after the falling edge of CLK at slow_cold. A decision is then held for a
# whole period from at most 1.8 ns later.
set_input_delay -clock clk -clock_fall -max [expr {0.5 + 1.8}] $decisions
set_input_delay -clock clk -clock_fall -min 0.0 $decisions

# The retiming flip-flops of the clock block are clocked 0.15 to 0.35 ns after
# the rising edge of CLK. Every control must reach them with 1 ns to spare and
# hold until 0.1 ns past their latest clock.
set_output_delay -clock clk -max 1.0 $controls
set_output_delay -clock clk -min [expr {-(0.35 + 0.1)}] $controls

# RST_N is released asynchronously into the two-stage synchroniser, so it keeps
# a one-period bound and no hold check.
set_input_delay -clock clk 0.0 $reset_port
set_max_delay -ignore_clock_latency -from $reset_port 5.0
set_false_path -hold -from $reset_port

# CAL_FAST is tied in every deck and only read while the controller waits after
# reset, so it needs no hold check.
set_input_delay -clock clk 0.0 $mode_port
set_false_path -hold -from $mode_port
