# yelenv_cal on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = yelenv_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/yelenv_cal.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow takes ABC's target from a literal -period in the SDC, and ours is a
# Tcl variable, so the target is given here: the clock's 1000 ns in ps.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Slow and fast corners
# Hold is repaired to 100 ps at both, a margin for the gap between the
# parasitics that repair sees and the final extraction.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export CORE_MARGIN = 4
