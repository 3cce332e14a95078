export FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM    = asap7
export DESIGN_NAME = control_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The platform's default corner is the fast one, so synthesis is told to map at the slow one. Every
# repair after it sees both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export IO_CONSTRAINTS   = $(FLOW_DIR)/pins.tcl

# Timing-driven placement stopped with RSZ-2008 when it rebuffered band[4], the largest load. The
# later repairs buffer that port cleanly.
export GPL_TIMING_DRIVEN = 0

# REPAIR
export HOLD_SLACK_MARGIN = 20

# FIGURES
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_figures.tcl
