export DESIGN_NAME = farna_logic
export PLATFORM = sky130hd

FARNA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(FARNA_ROOT)/rtl/farna_seq.sv $(FARNA_ROOT)/rtl/farna_reg.sv \
	$(FARNA_ROOT)/rtl/farna_logic.sv
export SDC_FILE = $(FARNA_ROOT)/flow/farna_logic.sdc

# CORNERS
FARNA_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FARNA_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FARNA_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
export PLACE_DENSITY = 0.35
