# nest-twig platform for OpenROAD-flow-scripts. nesttwig.block.platform copies this folder to
# build/platform with our technology LEF, merged cell LEF, Liberty and GDS beside it.

export PROCESS = 130

# technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/ne.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/ne_cells.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/ne_tt_025C_3v30.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)

export CORNERS = tt ss
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/ne_tt_025C_3v30.lib
export SS_LIB_FILES = $(PLATFORM_DIR)/lib/ne_ss_100C_3v00.lib

export DONT_USE_CELLS =
export FILL_CELLS = ne_fill_1

export TIEHI_CELL_AND_PORT = ne_conb_1 HI
export TIELO_CELL_AND_PORT = ne_conb_1 LO
export MIN_BUF_CELL_AND_PORTS = ne_buf_4 A X

# floorplan
export PLACE_SITE = ne_site
export IO_PLACER_H = met3
export IO_PLACER_V = met2
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = ne_tapvpwrvgnd_1
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# placement and routing
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# stream out
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/ne.lyt

export PWR_NETS_VOLTAGES = VPWR 3.3
export GND_NETS_VOLTAGES = VGND 0.0
export IR_DROP_LAYER = met1

# three-state drivers of a bus; nesttwig.block.platform adds THREE_STATE_CELLS from the Liberty
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep_three_state.tcl
export POST_FLOORPLAN_TCL = $(PLATFORM_DIR)/release_three_state.tcl
