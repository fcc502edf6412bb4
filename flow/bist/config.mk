# sram16x16_bist on ihp-sg13g2

BIST_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BIST_ROOT := $(abspath $(BIST_FLOW)/../..)
BIST_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sram16x16_bist
export DESIGN_NICKNAME = bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BIST_ROOT)/rtl/sram16x16_bist.sv
export SDC_FILE = $(BIST_FLOW)/constraint.sdc

# both corners from the kit's own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BIST_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(BIST_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(BIST_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(BIST_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(BIST_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# pass-through cells and their port buffers kept
export POST_GLOBAL_PLACE_TCL = $(BIST_FLOW)/keep_ports.tcl
export POST_RESIZE_TCL = $(BIST_FLOW)/keep_pass.tcl

# Timing-driven placement starts with remove_buffers, which takes out the
# RTL's bit_out buffers, and its own repair stops with RSZ-3006 once they
# are kept.
export GPL_TIMING_DRIVEN = 0

# clock tree within the Liberty's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the mean clock arrival, which exists only once the
# tree is built, so timing repair after CTS runs from post_cts.tcl with the
# SDC read again. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIST_FLOW)/post_cts.tcl
export BIST_SDC = $(SDC_FILE)

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export USE_FILL = 1
export NUM_CORES = 2
