FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tismira_cal
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/tismira_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no Liberty at 1.98 V, so the fast corner stops 30 mV short of the highest supply.
# The slow one lies beyond the lowest supply and temperature.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# A square core of 90 um keeps the cells near 40% of its area and spans three pitches of the met4
# and met5 straps.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 5 5 95 95

# TIMING REPAIR
# Repair after the tree runs in our own step, once the constraints are read again with the
# clock propagated.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export TISMIRA_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
