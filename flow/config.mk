export DESIGN_NAME = pearl_search
export PLATFORM    = ihp-sg13g2

# The RTL path comes from the environment, so that a scratch copy can be run
export VERILOG_FILES      = $(PEARL_RTL)
export SDC_FILE           = $(PEARL_FLOW)/pearl_search.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit's own Liberty is newer than the platform's copy
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The platform's Metal1 to Metal5 tracks miss the cell grid (0.48 by 0.42)
export MAKE_TRACKS   = $(PEARL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(PEARL_FLOW)/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# The platform's decap cells are left out because the fill is placed after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
