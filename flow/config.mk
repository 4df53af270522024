# ISSRA sequencer, stock flow on IHP SG13G2

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME     = issra_sequencer
export DESIGN_NICKNAME = issra_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/issra_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/issra_sequencer.sdc

# use the kit's Liberty at both repair corners
KIT_LIB_DIR              = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# size the floorplan
# The core is kept at 100 um square although the routed logic takes about 550 um2,
# because the platform's TopMetal ring and stripes do not fit a smaller core.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.65

# put the tracks on the cell grid
export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# build the clock tree
# Liberty's fanout limit of 8 also binds the tree, so clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
