FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = storc_logic
export DESIGN_NICKNAME = storc_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(ROOT_DIR)/rtl/,storc_seq.sv storc_cal.sv storc_recon.sv storc_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/storc_logic.sdc

# yosys's own abc in synth's fine step ran for minutes on the 20 x 25 bit product; the
# flow's mapping abc follows anyway
export SYNTH_ARGS = -noabc

# CORNERS
# slow and fast lie outside the supply and temperature range (1.71-1.89 V, -40 to 85 C)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# REPAIR
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5
