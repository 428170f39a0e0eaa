export DESIGN_NAME     = scitap_logic
export DESIGN_NICKNAME = scitap_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SCITAP_ROOT)/rtl/scitap_logic.sv
export SDC_FILE           = $(SCITAP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners: cold is the slower at 1.60 V and the faster at 1.95 V
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.60

# timing repair once the tree is built
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export SCITAP_SDC             = $(SCITAP_ROOT)/flow/constraint.sdc
export POST_CTS_TCL           = $(SCITAP_ROOT)/flow/post_cts.tcl

export NUM_CORES = 2
