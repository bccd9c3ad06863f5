# Rapsic logic on sky130hd

export DESIGN_NAME = rapsic_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE = $(DESIGN_DIR)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# Time the slow and fast corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold with margin, since the flow repairs one corner and the fast one binds hold
export HOLD_SLACK_MARGIN = 0.1

# Size the core
# About 200 cells: a loose core leaves room for taps and repair buffers and routes without detours.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Keep runs repeatable and small
export OR_SEED = 1
export NUM_CORES = 2

# Hooks
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/tie_padding.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_report.tcl
