# Encoder in the stock OpenROAD flow, ihp-sg13g2

PUNDEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PUNDEL_ROOT := $(abspath $(PUNDEL_FLOW)/..)

export DESIGN_NAME = pundel_encoder
export DESIGN_NICKNAME = pundel_encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PUNDEL_ROOT)/rtl/pundel_encoder.sv
export SDC_FILE = $(PUNDEL_FLOW)/pundel_encoder.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 10000

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PUNDEL_FLOW)/make_tracks.tcl

# The kit's Liberty limits every fanout to 8, the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(PUNDEL_FLOW)/fastroute.tcl

# fill cells without the platform's decap cells, and metal fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
