# pollen_sc: an OpenROAD-flow-scripts platform of our own (issue 7, the routed block).
# The runtime files (tech LEF with pollen_site and our tracks, make_tracks.tcl, cell LEF/GDS/Liberty
# snapshots, KLayout .lyt/.lyp) are written by platform/pollen_sc/generate.py into $(POLLEN_GEN), under
# build/; `pollen-audit block` (make block) does that before it calls the flow.
POLLEN_GEN ?= $(error POLLEN_GEN is not set: run the flow through `pollen-audit block`)
include $(POLLEN_GEN)/generated.mk

export PROCESS = 130

# ---------------------------------------------------------------- tech and library views
export TECH_LEF = $(POLLEN_GEN)/pollen_sc_tech.lef
export SC_LEF = $(POLLEN_GEN)/pollen_sc.lef
export LIB_FILES = $(POLLEN_GEN)/lib/pollen_sc__tt_025C_1v80.lib
export GDS_FILES = $(POLLEN_GEN)/pollen_sc.gds

# physical-only and tie cells are never chosen by synthesis or repair
export DONT_USE_CELLS = pollen_sc__welltap pollen_sc__fill_1 pollen_sc__fill_2 pollen_sc__decap_4

# decap first: filler_placement fills every gap of 4 sites or more with decap_4, the rest with fill
export FILL_CELLS ?= pollen_sc__decap_4 pollen_sc__fill_2 pollen_sc__fill_1

# ---------------------------------------------------------------- synthesis
export TIEHI_CELL_AND_PORT = pollen_sc__tiehilo_1 HI
export TIELO_CELL_AND_PORT = pollen_sc__tiehilo_1 LO
export MIN_BUF_CELL_AND_PORTS = pollen_sc__buf_4 A X
export ABC_DRIVER_CELL = pollen_sc__buf_4
export ABC_LOAD_IN_FF = 5
export ADDER_MAP_FILE ?=

export MATCH_CELL_FOOTPRINT = 0

# ---------------------------------------------------------------- floorplan
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS = $(POLLEN_GEN)/make_tracks.tcl
export TAP_CELL_NAME = pollen_sc__welltap
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# ---------------------------------------------------------------- place and route
export PLACE_DENSITY ?= 0.55
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met4
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl

# ---------------------------------------------------------------- GDS merge, IR drop
export KLAYOUT_TECH_FILE = $(POLLEN_GEN)/pollen_sc.lyt
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1

# OpenRCX (6_final.spef for sign-off timing): the sky130 metal stack's pattern rules, runtime copy
export RCX_RULES = $(POLLEN_GEN)/rcx_patterns.rules
