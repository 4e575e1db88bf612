export DESIGN_NAME = empico_cal
export PLATFORM = sky130hd

FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(realpath $(FLOW_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/empico_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and repair
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
