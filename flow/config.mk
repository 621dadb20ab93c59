FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the kit's views nearest the slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 95 C) corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# the stock choice for port buffers is a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# port delays count from the built tree, so the SDC is read again after CTS
# and the timing repair runs there instead of in the stock CTS step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# repair judges estimated wires, the timing step extracted ones
export HOLD_SLACK_MARGIN = 0.1
