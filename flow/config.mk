export DESIGN_NAME = ortal_sequencer
export PLATFORM    = ihp-sg13g2

# SOURCES
export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../rtl/ortal_sequencer.sv)
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# All three views come from the kit's own release, which is newer than the
# platform's copies, so that synthesis and timing see the same cells.
LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(LIBERTY_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.5
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Decap cells break the kit's rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slacks.tcl
