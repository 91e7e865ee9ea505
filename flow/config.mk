# Fouref sequencer on the stock ORFS flow

export DESIGN_NAME     = fouref_seq
export DESIGN_NICKNAME = fouref_seq
export PLATFORM        = ihp-sg13g2

export FOUREF_FLOW = $(FOUREF_ROOT)/flow

export VERILOG_FILES      = $(FOUREF_ROOT)/rtl/fouref_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FOUREF_FLOW)/constraint.sdc

# The POST_CTS hook sources the SDC again, and SDC_FILE is unset by then.
export FOUREF_SDC = $(SDC_FILE)

# slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FOUREF_FLOW)/make_tracks.tcl

# clock tree
# The kit's Liberty limits every fanout to 8, clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FOUREF_FLOW)/post_cts.tcl

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# routing
export FASTROUTE_TCL = $(FOUREF_FLOW)/fastroute.tcl

# Fill with fill cells only: the platform's decap cells are left out of FILL_CELLS.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FOUREF_FLOW)/pre_route.tcl

# per-corner slack report
export POST_FINAL_REPORT_TCL = $(FOUREF_FLOW)/corner_slack.tcl
