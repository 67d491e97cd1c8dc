# Paths count from this file's own folder, since the flow runs in the bench's folder.
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM        = asap7
export DESIGN_NAME     = pll_logic
export DESIGN_NICKNAME = pll_logic

# The RTL is SystemVerilog, read whole by slang.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Synthesis maps on the slow library. Placement, the clock tree and routing repair at both
# library corners, since the stock flow repairs one corner unless given both.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# A few hundred cells: a square core at 40% leaves the router room on M2 to M7.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Hold repair aims 20 ps past zero, so that the bench's own timing with the 5% derate,
# one corner at a time, keeps a margin (ps, as the SDC).
export HOLD_SLACK_MARGIN = 20
