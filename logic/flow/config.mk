# susmon_ctrl on the stock OpenROAD flow, sky130hd, timed at its slow and fast corners (logic/flow.sh runs it).
SUSMON_LOGIC := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = susmon_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SUSMON_LOGIC)/susmon_ctrl.sv
export SDC_FILE      = $(SUSMON_LOGIC)/flow/constraint.sdc
# The RTL is SystemVerilog (enum, casts, always_ff): read by the slang frontend built into Yosys.
export SYNTH_HDL_FRONTEND = slang

# Two corners that bracket VCCD 1.62 to 1.98 V and -40 to 85 C. Slow: ss at 1.60 V (under 1.62 V) and
# -40 C: at 1.6 V the cells are slower cold than at 100 C (dfrtp_1 clock to Q 0.604 against 0.580 ns).
# Fast: ff at 1.95 V and -40 C, the kit's fastest library; 1.98 V is 30 mV above it, left to the SDC's
# 0.95 early derate.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A small die: about 150 cells at 40% of the core.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Hold repaired to 0.1 ns beyond zero at both corners, so that the routed wires' delay cannot undo it.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Each corner's worst slack from the final report's session (the stock metrics give only the worse one).
export POST_FINAL_REPORT_TCL = $(SUSMON_LOGIC)/flow/corner_slack.tcl
