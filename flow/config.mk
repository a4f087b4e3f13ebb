# ----------------------------------------------------------------------------
# config.mk   Packetizer settings for the stock sky130hd flow
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = packetizer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT)/rtl/packetizer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/packetizer.sdc

# The flow drops SDC_FILE before clock tree synthesis, and the hook after it
# must read the SDC again to set the port budgets on the built tree.
export PACKETIZER_SDC     = $(FLOW_DIR)/packetizer.sdc

# The flow would read the first -period as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 750000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The macro runs from 0 to 70 C on a 1.62 to 1.98 V source, and its rail
# behind the 10 kohm feed sits lower. At 1.6 V the cells are slower cold
# than hot, and at 1.95 V the flip-flops are faster cold, so both corners
# are the -40 C views.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# ----------------------------------------------------------------------------
# Hooks
# ----------------------------------------------------------------------------

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
