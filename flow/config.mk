# Decimator on sky130hd, stock flow
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/cancel.sv $(PROJECT_ROOT)/rtl/sinc3.sv $(PROJECT_ROOT)/rtl/decimator.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Timing corners
# The kit has no Liberty at 1.62 V or 1.98 V, so the nearest slow (1.60 V, hot) and fast (1.95 V, cold) views are used.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns beyond zero, so the signed-off slack keeps a margin at the fast corner
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# Slack of each corner on its own, after the final report
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
