# ----------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings for tdc_logic
# ----------------------------------------------------------------------------

export DESIGN_NAME        = tdc_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/tdc_logic.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before the clock tree stage, where post_cts.tcl
# reads the constraints again under this name.
export LOGIC_SDC          = $(SDC_FILE)

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.65

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl

# ---------------------------------------------------------------- routing
# The platform's tracks miss the cell grid. Fill takes no decap cells.
export MAKE_TRACKS        = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
