# qclk_ctrl through the kit's stock ORFS flow for asap7.
# From the project's root: make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk
# (or `make flow`). Every path is relative to the project's root, so that a
# copy of the project builds inside itself.

export PLATFORM    = asap7
export DESIGN_NAME = qclk_ctrl

# all outputs under the project's build/, none under $(FLOW_HOME): ORFS puts
# logs/, objects/, reports/ and results/ under WORK_HOME
export WORK_HOME = build/flow

# the controller's file list, read when make starts, so a module added to
# rtl/qclk_ctrl.f comes in without an edit here
export VERILOG_FILES = $(shell sed -e 's/\#.*//' rtl/qclk_ctrl.f)
export SDC_FILE      = flow/qclk_ctrl.sdc

# SystemVerilog through yosys's read_slang
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner (the platform's default is the fast one); the
# flow then times and repairs at the slow and the fast corner together
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# hold repaired to 20 ps over zero (the SDC is in ps), so the routed slack,
# read with the routed parasitics, keeps its sign
export HOLD_SLACK_MARGIN = 20

# the ports' budgets count from the built tree: repair after CTS under the SDC
# read again with the clocks propagated (flow/post_cts.tcl), not in CTS itself
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/post_cts.tcl
# SDC_FILE is not a variable of the CTS stage, so the flow drops it there
export QCLK_SDC               = flow/qclk_ctrl.sdc

# a small die at a utilisation that routes without violations
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

export NUM_CORES := $(shell nproc)

# each corner's slack and the final antenna check, for the flow bench
export POST_FINAL_REPORT_TCL = flow/final_report.tcl
