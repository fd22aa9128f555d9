FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = pll_ctl
export DESIGN_NICKNAME = pll_ctl
export PLATFORM        = sky130hd

# SOURCES
# The RTL is read from rtl/ as it stands when the flow runs.
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# CORNERS
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND REPAIR
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.1

# RUN
export NUM_CORES = 2
export OR_SEED   = 1

# Per-corner slack and the constraints as timed, written after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
