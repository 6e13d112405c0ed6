export DESIGN_NAME = aegcsa_sequencer
export PLATFORM = sky130hd

# paths from this file, since the flow runs from another folder
export AEGCSA_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(AEGCSA_FLOW_DIR)/../rtl/aegcsa_sequencer.sv
export SDC_FILE = $(AEGCSA_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow would read the 1000 ns period as 1000 ps for abc
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# timing corners
# 1.60 V at 100 C and 1.95 V at -40 C lie outside the channel's supply and
# temperature range on both sides, since the kit has no 1.71 V or 1.89 V view.
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the stock power grid needs a core wider than about 29 um
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.06 5.44 55.2 54.4
export PLACE_DENSITY = 0.5
