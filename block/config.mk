# OpenROAD-flow-scripts configuration of the read port
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = ardom_rf16x4
export DESIGN_NICKNAME = ardom_rf16x4
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/ardom_rf16x4.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# our cells
export ADDITIONAL_LEFS = $(sort $(wildcard $(PROJECT_DIR)/lef/*.lef))
export ADDITIONAL_LIBS = $(PROJECT_DIR)/lib/ardom_tt_1p20V_25C.lib
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS = $(sort $(wildcard $(PROJECT_DIR)/build/gds/*.gds))

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export OR_SEED = 1

# decap cells break rule M1.b in the kit's deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The clock tree is built on clk alone. Trees on wck, the wordlines and clkg would delay the
# wordlines' fall past the registers' change on the same edge.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# the clock shaping and the bias nets stay as drawn
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/keep.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/release.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/keep.tcl
