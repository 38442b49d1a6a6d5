export DESIGN_NAME = cuspa_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cuspa_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/cuspa_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# repair and report at both library corners, and keep typical for power
export CORNERS = slow fast typ
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYP_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
