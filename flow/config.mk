# ----------------------------------------------------------------------
# config.mk    ORFS design settings of annec_cal
# ----------------------------------------------------------------------
ANNEC_FLOW  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = annec_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ANNEC_FLOW)/../rtl/annec_cal.sv
export SDC_FILE           = $(ANNEC_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The kit has no Liberty at 1.71 V or 1.89 V, so the nearest views outside
# the channel's supply and temperature range stand in for them.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns rather than zero, because the repair sees
# estimated wires and the final report sees extracted ones.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30

# Per-corner slack
export POST_FINAL_REPORT_TCL = $(ANNEC_FLOW)/corners.tcl
