FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = orange_sweep_logic
export DESIGN_NICKNAME = orange_sweep_logic
export PLATFORM        = sky130hd
export WORK_HOME       = $(PROJECT_DIR)/build/flow

# SOURCES
# The RTL is SystemVerilog (typedefs, casts, always_ff), so it is read by slang.
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/orange_sweep_logic.sdc
# The slow corner runs about twice the typical delays that abc maps with, so it gets half the period.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The flow's own extraction reads about 0.2 ns more hold slack than the kit's minimum RC that
# the flow bench times the fast corner with, so hold is repaired to 0.3 ns.
export HOLD_SLACK_MARGIN = 0.3

# FLOORPLAN AND RUN
export CORE_UTILIZATION = 40
export NUM_CORES        = 2
export OR_SEED          = 1
