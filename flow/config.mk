export DESIGN_NAME     = reaq_logic
export DESIGN_NICKNAME = reaq_logic
export PLATFORM        = sky130hd

export REAQ_ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES  = $(REAQ_ROOT)/rtl/reaq_counter.sv \
                        $(REAQ_ROOT)/rtl/reaq_quantizer.sv \
                        $(REAQ_ROOT)/rtl/reaq_logic.sv
export SDC_FILE       = $(REAQ_ROOT)/flow/reaq_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.45

# CLOCK TREE
# Only clk gets a tree. The ring clocks drive their few counter registers
# straight from the ports, so the count reaches the sampling register with
# no tree delay ahead of it.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# The falling-edge registers drive sel, selb and q without port buffers, because
# their clock-to-output time is budgeted in the SDC.
export DONT_BUFFER_PORTS = 1

# REPAIR
# mux4 cells are slow on sky130hd, and one in the half-period path took
# 1.3 ns at the slow corner.
export DONT_USE_CELLS += sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ROUTE
export OR_SEED = 7

# HOOKS
export POST_SYNTH_TCL       = $(REAQ_ROOT)/flow/keep_count_nets.tcl
export PRE_DETAIL_PLACE_TCL = $(REAQ_ROOT)/flow/conb_padding.tcl
export PRE_CTS_TCL          = $(REAQ_ROOT)/flow/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(REAQ_ROOT)/flow/conb_padding.tcl
