PHASEGEN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = phasegen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(PHASEGEN_DIR)/../../rtl/phasegen.sv)
export SDC_FILE = $(PHASEGEN_DIR)/constraint.sdc

# LIBERTY
# The kit's Liberty replaces the platform's older copies, so the flow repairs
# against the views that the timing run reads.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# FLOORPLAN
# The platform's power ring needs a core of 100 um or more, 20 um inside the die.
# Corners sit on the site (0.48 um) and row (3.78 um) grid, so nothing snaps inwards.
export DIE_AREA = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(PHASEGEN_DIR)/make_tracks.tcl

# REPAIR AND CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree too, so clusters stay at 8 sinks.
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(PHASEGEN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
