export DESIGN_NAME = santrimsar_ctrl
export DESIGN_NICKNAME = santrimsar_ctrl
export PLATFORM = sky130hd

export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/santrimsar_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

# every timing step sees both library corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the stock Verilog front end rejects the functions of the controller
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# the counters are a few bits wide, and as adder cells they keep their
# control logic away from ABC
export ADDER_MAP_FILE :=

# a multiplexer takes about 0.8 ns from any input at the slow corner, against
# 0.3 ns for two nand levels, and the decisions have less than that to spare
export DONT_USE_CELLS += sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__mux2_4 \
  sky130_fd_sc_hd__mux2_8 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__mux2i_4 \
  sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4

# ABC maps against the typical library. At the slow corner, with a 0.1 ns edge
# into 5 fF, a three- or four-input or takes 1.0 to 1.9 ns and a majority gate
# 0.8 to 0.9 ns, against 0.15 to 0.3 ns for a nand2 or an a21oi.
export DONT_USE_CELLS += sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or3_2 sky130_fd_sc_hd__or3_4 \
  sky130_fd_sc_hd__or3b_1 sky130_fd_sc_hd__or3b_2 sky130_fd_sc_hd__or3b_4 \
  sky130_fd_sc_hd__or4_1 sky130_fd_sc_hd__or4_2 sky130_fd_sc_hd__or4_4 \
  sky130_fd_sc_hd__or4b_1 sky130_fd_sc_hd__or4b_2 sky130_fd_sc_hd__or4b_4 \
  sky130_fd_sc_hd__or4bb_1 sky130_fd_sc_hd__or4bb_2 sky130_fd_sc_hd__or4bb_4 \
  sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4

# plain port buffers, because buffer_ports otherwise takes a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# buffer ahead of the clock tree
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/clock_root.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
