export DESIGN_NAME = ratchop_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/ratchop_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)ratchop_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# The flow places and routes a gate netlist that its runner (ratchop/flow_bench.py)
# synthesises from the RTL under a time limit and passes as SYNTH_NETLIST_FILES.
# The flow's own Yosys run was left out because Yosys and its ABC process once
# hung on each other's pipe in a CI run (design notes).

# CORNERS
# Repair at the kit's slow and fast corners, the ones the figures are taken at.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Four clock sinks need no balanced tree of clkbuf_8 cells and dummy loads.
# One size of small clock buffer and no dummy loads keep the routed block, and
# its transistor netlist in every whole-circuit run, small.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2

# FLOORPLAN
# About ten cells. The die is set by the power grid, whose met4 and met5 stripes
# repeat every 27 um, so the core holds one of each.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.3

# EN and rdy gate the clock at the latch's NAND, and the stock metrics can hang
# on such a clock. The figures are taken by flow/sta.tcl after the flow.
export SKIP_REPORT_METRICS = 1

# LEGALISATION
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)padding.tcl
