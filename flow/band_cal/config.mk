# band_cal on sky130hd
export DESIGN_NAME = band_cal
export DESIGN_NICKNAME = band_cal
export PLATFORM = sky130hd

export BAND_CAL_RTL ?= $(DESIGN_DIR)/../../rtl/band_cal.sv
export VERILOG_FILES = $(BAND_CAL_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Time both corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# The flow's metrics give only the worst slack over both corners, so a hook
# in its final session writes each corner's slack for the bench.
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
