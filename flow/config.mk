# Digital block, stock flow on sky130hd

FLANDS_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
FLANDS_ROOT := $(patsubst %/,%,$(dir $(FLANDS_FLOW)))
FLANDS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = flands_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLANDS_ROOT)/rtl/flands_digital.sv \
  $(FLANDS_ROOT)/rtl/flands_test_ctrl.sv \
  $(FLANDS_ROOT)/rtl/flands_decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLANDS_FLOW)/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Slow and fast corners
# The supply runs from 1.6 to 1.98 V over -40 to 85 C; the slow corner is cold at 1.6 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLANDS_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FLANDS_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Port budgets follow the tree: the SDC is read again once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLANDS_FLOW)/post_cts.tcl
export FLANDS_SDC = $(FLANDS_FLOW)/constraint.sdc

# Routing
export DETAILED_ROUTE_END_ITERATION = 64

# Final report
export POST_FINAL_REPORT_TCL = $(FLANDS_FLOW)/corner_slack.tcl
