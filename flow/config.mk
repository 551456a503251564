export DESIGN_NAME = legrim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))legrim_ctrl.sv
export SDC_FILE = $(dir $(DESIGN_CONFIG))legrim_ctrl.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# slow and fast corners for repair
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
