# ---------------------------------------------------------------------------
# config.mk   read_ctrl through the stock OpenROAD flow
# ---------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME        = read_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/clock_gate.sv $(ROOT_DIR)/rtl/read_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/read_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners, from the kit's own Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan and placement
# Pins on the edges that the macro floorplan gives (scripts/floorplan.py)
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl
# The stock grid needs a core over 54 um wide for its TopMetal1 straps
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# Clock tree
# Every register is behind one of four kit gate cells, so CLK has four
# loads. The tree is built on CLK alone with no latency balancing, and
# post_cts.tcl then takes it out, so the port drives the gate cells.
export CTS_BUF_DISTANCE = 100
export CTS_CLUSTER_SIZE = 8
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -clk_nets CLK -no_insertion_delay \
                  -root_buf sg13g2_buf_4 -buf_list {sg13g2_buf_4} -dont_use_dummy_load
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Repair
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The platform bars the kit's clock-gate cell, which gates the address and
# select registers. The list is set here with override, since the platform
# appends to it after this file is read.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# Fillers only, since decap cells placed after detailed routing break its rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
export OR_SEED    = 1
