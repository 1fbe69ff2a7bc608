CTRL_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sram_ctrl
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM = sky130hd

# The kit's ss model gives dlygate4sd3_1's 0.5 um pFET a threshold near zero, so that each copy
# leaks about 2 uA at ss, 125 C and switches faster than at tt; hold repair uses other cells.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1

export VERILOG_FILES = $(CTRL_ROOT)/rtl/sram_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)constraint.sdc

# setup at the slow end of the supply range, hold at the fast end
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# the input holds in constraint.sdc leave this margin, so hold repair adds no delay cell on an input
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.5

export NUM_CORES ?= 2

# TritonCTS always builds a root and a level of leaf buffers, three buffers for the seven sinks of
# CLK and three more behind the data clock gate, so clock_tree.tcl places one clkbuf_4 before
# CTS and has TritonCTS skip every clock net
export PRE_CTS_TCL = $(CTRL_FLOW_DIR)clock_tree.tcl
export CTS_ARGS = -no_insertion_delay

# the outputs drive blocks a few micrometres away, and a port buffer adds 0.5 ns to the
# enable levels at the slow corner
export DONT_BUFFER_PORTS = 1
