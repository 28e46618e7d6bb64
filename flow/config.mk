FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# DESIGN
export DESIGN_NAME     = mite_digital
export DESIGN_NICKNAME = mite_digital
export PLATFORM        = asap7

export VERILOG_FILES = $(FLOW_DIR)/mite_digital.sv \
                       $(addprefix $(RTL_DIR)/,serializer.sv mite_logic.sv registers.sv sequencer.sv termcal.sv prbs7.sv)
export SDC_FILE      = $(FLOW_DIR)/mite_digital.sdc

# The flow unsets SDC_FILE before the clock tree stage, whose hook reads the constraints again.
export MITE_SDC = $(FLOW_DIR)/mite_digital.sdc

# CELLS AND CORNERS
# Synthesis maps at the slow corner. Every later stage loads both corners and repairs against both.
export ASAP7_USE_VT   = LVT
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export ABC_CLOCK_PERIOD_IN_PS = 500

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
# Repair after the tree waits for the hook, which first counts the port budgets from the built tree.
export HOLD_SLACK_MARGIN      = 20
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL      = $(FLOW_DIR)/keep_fixed_cells.tcl
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
