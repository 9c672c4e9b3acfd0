# HULDO calibration logic on sky130hd, for the stock ORFS flow
HULDO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = huldo_cal
export DESIGN_NICKNAME = huldo_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(HULDO_FLOW)/../rtl/huldo_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HULDO_FLOW)/huldo_cal.sdc

# SDC_FILE is unset by the time CTS runs, so the post-tree script gets the path under its own name
export HULDO_SDC = $(SDC_FILE)

# repair against both sign-off corners, not the platform's typical view
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The SDC's port budgets count from the built tree, so timing is repaired after CTS by our own script,
# which reads the SDC again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HULDO_FLOW)/post_cts.tcl

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

export NUM_CORES ?= 2

# tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(HULDO_FLOW)/padding.tcl
export PRE_CTS_TCL = $(HULDO_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(HULDO_FLOW)/padding.tcl
