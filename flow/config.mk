FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_trim
export DESIGN_NICKNAME = sar_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sar_trim.sv
export SDC_FILE = $(FLOW_SOURCE)/sar_trim.sdc

# the CTS hook reads the SDC again, and SDC_FILE is no longer set there
export SAR_TRIM_SDC = $(SDC_FILE)

# the flow looks for a literal period in the SDC, and this one has none
export ABC_CLOCK_PERIOD_IN_PS = 125000

# slow and fast views, repaired together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree runs in the hook, once the port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

export CORE_UTILIZATION = 30
