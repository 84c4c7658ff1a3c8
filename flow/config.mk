# Sequencer through the stock ORFS flow on ihp-sg13g2 (run by seq_flow.sh)

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = zt_sequencer
export DESIGN_NICKNAME = zt_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_CONFIG_DIR)/../rtl/zt_sequencer.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The flow repairs at the slow and the fast library, the two corners that the timing rows read.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The platform's power ring needs a core of about 100 um, far more than the few dozen cells need.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 22.5 22.5 127.5 127.5
export PLACE_DENSITY = 0.30

# The platform's tracks miss the cell grid, which slows the router down.
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# clock tree
# Liberty allows a fanout of 8, and that binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree
# The stock repair after CTS runs against the SDC as it was before the tree. We source it again
# with the tree built (propagated clock) and repair then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_CONFIG_DIR)/post_cts.tcl
export SEQ_SDC_FILE           = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

export OR_SEED = 1
