# firmax_cal flow settings

PDK_ROOT ?= /opt/pdk
FIRMAX_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = firmax_cal
export DESIGN_NICKNAME = firmax_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FIRMAX_FLOW)/../firmax_cal.sv
export SDC_FILE = $(FIRMAX_FLOW)/constraint.sdc

# repair at the slowest setup and fastest hold corners
# The cells are slowest cold at 1.6 V and fastest cold at 1.95 V, the kit's
# nearest Liberty to the 1.98 V end of the supply range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SYNTH_ARGS = -noabc

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2
