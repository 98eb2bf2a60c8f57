# Calibration logic on sky130_fd_sc_hd
export DESIGN_NAME = cal
export DESIGN_NICKNAME = cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Time the slow and the fast corner together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55
