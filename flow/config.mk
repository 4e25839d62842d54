export DESIGN_NAME = julbar_wake
export DESIGN_NICKNAME = julbar_wake
export PLATFORM = sky130hd

export VERILOG_FILES = $(JULBAR_ROOT)/rtl/julbar_wake.sv
export SDC_FILE = $(JULBAR_ROOT)/flow/julbar_wake.sdc
export JULBAR_SDC = $(SDC_FILE)

# SYNTHESIS
# The kit's half adders make a ripple carry through the count that misses 3.5 ns at the slow
# corner, so ABC maps the increment itself.
export ADDER_MAP_FILE :=

# CORNERS
# The flow repairs each listed corner, so both extremes of the macro's supply are given here.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JULBAR_ROOT)/flow/post_cts.tcl

# A tie cell beside some cells breaks npc.2, so it is padded before each legalisation.
export PRE_RESIZE_TCL = $(JULBAR_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(JULBAR_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(JULBAR_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(JULBAR_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(JULBAR_ROOT)/flow/padding.tcl

export EQUIVALENCE_CHECK = 0
