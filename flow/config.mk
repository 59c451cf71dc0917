# ============================================================================
# config.mk               OpenROAD flow settings of gyre_ctrl
# ============================================================================

GYRE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = gyre_ctrl
export DESIGN_NICKNAME    = gyre_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(GYRE_ROOT)/rtl/gyre_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GYRE_ROOT)/flow/gyre_ctrl.sdc

# Timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.15

# Floorplan
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 10 10 130 130
export PLACE_DENSITY      = 0.55

export OR_SEED            = 1

# Clock tree
# A 1 MHz clock leaves skew of no concern, and the stock tree of clkbuf_16
# drew about a third of the controller's power at 1 MHz.
export CTS_BUF_LIST       = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
