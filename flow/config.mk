export DESIGN_NAME = ankiro_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/ankiro_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads abc's target from the SDC's first -period, which is a variable there; meas_clk's period is given
export ABC_CLOCK_PERIOD_IN_PS = 3348

# TIMING CORNERS
# The stock flow repairs one corner unless both are named.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# At 40 % and 0.60 the detailed router took 13 of 17.5 minutes on two threads; this spacing halves it
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
