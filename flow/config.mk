export DESIGN_NAME = wavrix_ctrl
export PLATFORM    = asap7

FLOW_SOURCE := $(dir $(abspath $(DESIGN_CONFIG)))

# sources
export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCE)../rtl/*.sv))
export SDC_FILE      = $(FLOW_SOURCE)constraint.sdc

# slang front end built into Yosys
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow Liberty, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40

# repair margins in ps
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

export OR_SEED = 1
