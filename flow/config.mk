export DESIGN_NAME = detector_ctrl
export PLATFORM    = sky130hd

FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/detector_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Keep adders out of the kit's fa and ha cells, which are slow at the ss
# corner. On the popcount of q the slow-corner slack after synthesis was
# -6.6 ns with them and -2.1 ns without.
export ADDER_MAP_FILE :=

# The CTS stage unsets SDC_FILE before POST_CTS_TCL runs, so the hook
# reads the constraints through this name.
export CONTROLLER_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# The stock repair after the tree times ports against the ideal clock.
# The hook reads the SDC again on the built tree and repairs from there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
