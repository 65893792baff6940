# ============================================================================
# config.mk: stock OpenROAD flow settings for holsram16_ctrl
# ============================================================================
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run_flow.tcl gives
# it WORK_HOME. Paths count from this file's folder.

export HOLSRAM16_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HOLSRAM16_ROOT := $(abspath $(HOLSRAM16_FLOW)/..)
HOLSRAM16_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME   = holsram16_ctrl
export PLATFORM      = sky130hd
export VERILOG_FILES = $(HOLSRAM16_ROOT)/rtl/holsram16_ctrl.sv
export SDC_FILE      = $(HOLSRAM16_FLOW)/holsram16_ctrl.sdc

# SDC_FILE is unset in the later stages, so post_cts.tcl reads this name
export HOLSRAM16_SDC = $(HOLSRAM16_FLOW)/holsram16_ctrl.sdc

# corners
# The flow repairs slow and fast together. Two libraries in one corner
# don't add up: the one read last replaces the other, so fast is
# ff_n40C_1v95 alone. ff_100C_1v95, timed alone on the final layout, gave
# the same worst hold slack (0.26 ns).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HOLSRAM16_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HOLSRAM16_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repair with margin
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# clock tree on clk, built small and then taken out (post_cts.tcl)
# The stock tree put 1.3 ns of insertion at ss before every register, where
# the core's read path budgets 0.2 ns.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -clk_nets clk \
    -root_buf sky130_fd_sc_hd__clkbuf_2 -buf_list sky130_fd_sc_hd__clkbuf_2

# timing repair after the tree, with the SDC read again (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HOLSRAM16_FLOW)/post_cts.tcl

# address and act_rise flip-flops kept from resizing (dont_touch.tcl)
export PRE_FLOORPLAN_TCL = $(HOLSRAM16_FLOW)/dont_touch.tcl

# tie cells padded before every legalisation (tie_padding.tcl)
export PRE_DETAIL_PLACE_TCL             = $(HOLSRAM16_FLOW)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(HOLSRAM16_FLOW)/tie_padding.tcl
export PRE_CTS_TCL                      = $(HOLSRAM16_FLOW)/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(HOLSRAM16_FLOW)/tie_padding.tcl

# port buffers on the inputs only
# Each output goes straight to one of the core's kit buffers, sized for
# its line, and a port buffer on a_q or act would add a stage to the
# wordline path. Left to itself, buffer_ports picked the delay cell
# clkdlybuf4s25_1 for every port.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# cells kept out
# dlygate4sd3_1 holds a 0.42 / 0.5 um pfet_01v8_hvt, whose ss model bin
# fails ngspice's parameter check; the benches simulate every placed cell.
# It is the only kit cell with a size that fails the check at any process.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.55

# three cores at most on the shared machine
export NUM_CORES = 3
