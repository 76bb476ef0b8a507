# The decisions reach their registers late in the period, while the controls
# leave with time to spare. One buffer ahead of the clock tree moves part of
# that margin to the decisions. The tree is then built from a net without
# brackets in its name, which its cells and nets need to keep their parasitics
# through the SPEF.
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_2 -net [get_nets {in[0]}] \
  -buffer_name clock_delay -net_name clock
