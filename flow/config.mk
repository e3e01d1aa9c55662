# Leytra logic on the kit's stock OpenROAD flow (ihp-sg13g2)
export DESIGN_NAME     = leytra_logic
export DESIGN_NICKNAME = leytra_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(LEYTRA_ROOT)/rtl/leytra_pkg.sv)) \
                       $(filter-out %/leytra_pkg.sv,$(sort $(wildcard $(LEYTRA_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LEYTRA_ROOT)/flow/leytra.sdc

# corners and repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Repair works on the worst fifth of the failing endpoints, and only before global routing, because the
# repair after it made no progress on the slow corner in 1500 passes.
export TNS_END_PERCENT = 20
export SKIP_INCREMENTAL_REPAIR = 1

# Repair after the tree runs from POST_CTS_TCL, where it can be given a count of iterations.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LEYTRA_ROOT)/flow/post_cts.tcl
export LEYTRA_REPAIR_ITERATIONS = 300

# At 55% and 0.70 the detailed router left thousands of Metal2 shorts after each pass, so the cells are
# spread further than the loop's arithmetic would like.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50

# The router stops after its passes 0 and 1 (the end iteration is counted in), about ten minutes each on two
# threads, so the flow ends in bounded time. What it leaves is counted in the report.
export DETAILED_ROUTE_END_ITERATION = 1

# Liberty's fanout limit of 8 holds on the clock nets too, so the tree gets small clusters and spaced buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree builder skips a clock net that already carries a buffer of its list, and the port buffer on
# word_clk_o is a buf_1, so the list holds the one buffer it would use anyway.
export CTS_BUF_LIST = sg13g2_buf_16

# The platform's tracks miss the cells' grid on the lower metals, which slows the router.
export MAKE_TRACKS   = $(LEYTRA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LEYTRA_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b of the kit's deck, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 17
