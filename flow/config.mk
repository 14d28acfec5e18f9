# ------------------------------------------------------------------------
# config.mk   stock OpenROAD flow settings for the logic
# ------------------------------------------------------------------------

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LEVELGEAR_ROOT  := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))
SC_HD_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = levelgear_logic
export DESIGN_NICKNAME    = levelgear_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(filter-out %/levelgear_cosim.sv,$(wildcard $(LEVELGEAR_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan and repair
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------- run
export OR_SEED = 42
