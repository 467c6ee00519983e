# Lane logic on the stock OpenROAD flow, ihp-sg13g2
export DESIGN_NAME     = gustrel_logic
export DESIGN_NICKNAME = gustrel_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(GUSTREL_ROOT)/rtl/, $(shell cat $(GUSTREL_ROOT)/rtl/gustrel_logic.f))
export SDC_FILE      = $(GUSTREL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC maps on the typical Liberty, where a slow-corner path runs about 1.7 times
# faster, so it is given a period to match. The platform would read 0 from this SDC.
export ABC_CLOCK_PERIOD_IN_PS = 5500

# Floorplan
export CORE_UTILIZATION = 60
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.72

# Both sign-off corners in every repair
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Clock tree
# Liberty's fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, which gives the router twenty times
# as many pin patterns; these pitches and per-layer adjustments that move the
# long wires up to Metal4 and Metal5 route in five passes with no late antenna
# repair (doc/notes/logic_flow.md).
export MAKE_TRACKS   = $(GUSTREL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GUSTREL_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
