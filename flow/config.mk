export CRADIG_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export CRADIG_SDC = $(CRADIG_FLOW)/cradig_seq.sdc

# DESIGN
export DESIGN_NAME = cradig_seq
export DESIGN_NICKNAME = cradig_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(CRADIG_FLOW)/../rtl/cradig_seq.sv
export SDC_FILE = $(CRADIG_SDC)
export ABC_CLOCK_PERIOD_IN_PS = 250000

# CORNERS
# Nearest libraries to the slow (ss, 1.7 V, -40 C) and fast (ff, 1.9 V, 85 C) corners, the slow one
# at the lower voltage.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# The tree's own repair is skipped: the post-CTS hook reads the SDC again, so that the port budgets
# count from the built tree, and repairs there.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CRADIG_FLOW)/post_cts.tcl
