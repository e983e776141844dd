# ---------------------------------------------------------------- #
# config.mk  OpenROAD flow settings of the wake-up sequencer       #
# ---------------------------------------------------------------- #

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME            = gonpeak_sequencer
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(PROJECT_DIR)/rtl/gonpeak_sequencer.sv
export SYNTH_HDL_FRONTEND     = slang

# The flow drops SDC_FILE before the clock tree, so post_cts.tcl reads its copy.
export SDC_FILE               = $(FLOW_DIR)/gonpeak_sequencer.sdc
export SEQUENCER_SDC          = $(SDC_FILE)

# ---------------------------------------------------------------- corners
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die. The
# core starts on a whole site in x and a whole row in y, so the tracks of
# tracks.tcl line up with the cells' pins.
export DIE_AREA               = 0 0 141.12 147.42
export CORE_AREA              = 20.16 22.68 120.96 124.74
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl

# ---------------------------------------------------------------- clock tree and repair
# Liberty caps every fanout at 8, the tree's leaves included.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ---------------------------------------------------------------- routing and fill
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
# Decap cells hold Metal1 inside the row, where routes may already run, so the
# fill after routing uses plain fillers.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED                = 7
