CTRL_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sram_ctrl
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/sram_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)constraint.sdc

# setup at the slow end of the supply range, hold at the fast end
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.5

export NUM_CORES ?= 2

# 19 flip-flops and a latch need only the two H-tree levels that TritonCTS always builds, in clkbuf_16,
# and no separate branch for the wr_en gate
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
    -root_buf sky130_fd_sc_hd__clkbuf_16 -buf_list sky130_fd_sc_hd__clkbuf_16

# the outputs drive blocks a few micrometres away, and a port buffer adds 0.5 ns to the
# enable levels at the slow corner
export DONT_BUFFER_PORTS = 1
