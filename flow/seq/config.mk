SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)
SEQ_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = borlag_seq
export DESIGN_NICKNAME = borlag_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/borlag_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/borlag_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# The platform's own Liberty files are an older release than the kit's, so
# every corner reads the kit's copies.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export IO_CONSTRAINTS = $(SEQ_FLOW_DIR)/io.tcl
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree, so leaves take 8 sinks at most
# and the root is buffered every 40 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# TIMING REPAIR
# The flow clears SDC_FILE before its post-tree hook, so the hook reads the
# constraints again from SEQ_SDC with the tree's latencies.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
export SEQ_SDC = $(SEQ_FLOW_DIR)/borlag_seq.sdc
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
# The platform's tracks miss the cells' grid. Tracks on the cell pitches cut
# routing time to a third.
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill, which stays clean before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
