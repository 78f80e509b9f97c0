# Stock ORFS flow of the loop logic on ASAP7
export PLATFORM     = asap7
export DESIGN_NAME  = atarin_logic
export DESIGN_NICKNAME = atarin

ATARIN_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ATARIN_RTL  := $(abspath $(ATARIN_FLOW)../rtl)
export VERILOG_FILES = $(addprefix $(ATARIN_RTL)/,atarin_reset_sync.sv atarin_sync.sv atarin_registers.sv \
  atarin_divider.sv atarin_dither.sv atarin_lock_detector.sv atarin_sequencer.sv atarin_phase_detector.sv \
  atarin_loop_filter.sv atarin_sigma_delta.sv atarin_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ATARIN_FLOW)atarin_logic.sdc

# Synthesis maps at the slow libraries, where setup is closest. The platform's default is the
# fast corner.
export CORNER = WC

# Repair at both corners. The margins (ps) cover the step from placement estimates to the
# routed parasitics.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN = 100
export HOLD_SLACK_MARGIN  = 20

# Floorplan
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Global routing capacities of our own (fastroute.tcl)
export FASTROUTE_TCL = $(ATARIN_FLOW)fastroute.tcl

# The clock tree keeps its own timing repair. The port delays count from the ref_clk port, as the
# macro launches and samples on the same ref edge, so the SDC needs no second reading after the tree.
