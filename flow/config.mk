export DESIGN_NAME = megaf_seq
export PLATFORM    = ihp-sg13g2

export MEGAF_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export MEGAF_ROOT := $(patsubst %/,%,$(dir $(MEGAF_FLOW)))
export WORK_HOME  := $(MEGAF_ROOT)/build/flow

# design
export VERILOG_FILES      = $(MEGAF_ROOT)/rtl/megaf_seq.sv
export SDC_FILE           = $(MEGAF_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The stock flow repairs one corner unless both are listed.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The power ring needs a core of 100 um and 20 um of die around it.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# tracks on the cell grid
export MAKE_TRACKS   = $(MEGAF_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MEGAF_FLOW)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fill
# Decap cells break rule M1.b of the kit's deck, so only fill cells go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# routing
# A count of iterations, not a time, bounds the detailed router.
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 30

# final report
export POST_FINAL_REPORT_TCL = $(MEGAF_FLOW)/corner_slack.tcl
