# boola_cal on sky130hd, for the stock OpenROAD flow (flow/boola_cal_flow.tcl runs it)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = boola_cal
export DESIGN_NICKNAME = boola_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/boola_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/boola_cal.sdc

# about 100 cells with 24 flip-flops
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

# repair at both sign-off corners, not only at typical
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Routing eats into the hold margin, so repair to 0.1 ns rather than to zero.
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired after the tree, with the SDC read again on the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BOOLA_CAL_SDC = $(FLOW_DIR)/boola_cal.sdc

# buffer_ports otherwise picks clkdlybuf4s15 delay cells for the ports
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
