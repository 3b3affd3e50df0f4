# ------------------------------------------------------------------------------
# config.mk: ORFS settings of the controller on ASAP7
# ------------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = pll_ctrl
export DESIGN_NICKNAME    = pll_ctrl
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The platform's adder map builds the gain multiplier of ctrl_gain from
# ripple full adders, 2.2 ns at the slow corner. Without it Yosys and abc
# build a 1.4 ns multiplier for 30% more cell area.
export ADDER_MAP_FILE     =

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the constraints are
# passed to it again under a name of their own.
export CTRL_SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The platform's default corner is the fast one. Synthesis maps at the slow
# corner, and every later step times and repairs both.

export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA           = 0 0 48 48
export CORE_AREA          = 2.16 2.16 45.84 45.84
export PLACE_DENSITY      = 0.6

export MIN_ROUTING_LAYER  = M2
export MAX_ROUTING_LAYER  = M7

# The detailed router stops after this many passes and reports what is left,
# so a layout that cannot be routed ends with a count rather than a long run.
export DETAILED_ROUTE_END_ITERATION = 20

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# Repair after the tree is skipped in cts.tcl and run from the hook instead,
# once the constraints have been read again with the tree built. Margins in ps.

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 20

# Worst slack of each corner, read by tools/flow_report.py
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/final_report.tcl
