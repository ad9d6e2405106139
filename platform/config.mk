# sable8t ORFS platform

export PROCESS = ihp-sg13g2

# Technology and library views, copied beside this file by scripts/make_platform.py.
# No kit cell view is copied, so no kit cell can be placed.
export TECH_LEF = $(PLATFORM_DIR)/lef/sable8t_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/sable8t.lef
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sable8t_slow_1p08V_125C.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sable8t_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# Cells the flow may add: ties, taps and the one filler
export TIEHI_CELL_AND_PORT = sable8t_tiehi L_HI
export TIELO_CELL_AND_PORT = sable8t_tielo L_LO
export TAP_CELL_NAME = sable8t_tap
export FILL_CELLS = sable8t_fill_1
export DONT_USE_CELLS =

# The library has no buffer yet, so the flow may add none
export DONT_BUFFER_PORTS = 1
export MATCH_CELL_FOOTPRINT = 1

# Floorplan
export PLACE_SITE = sable8t_site
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl

# Place
export PLACE_DENSITY ?= 0.60

# Route
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

# Technology files taken from the flow's ihp-sg13g2 platform
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export KLAYOUT_DRC_FILE = $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc

export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
