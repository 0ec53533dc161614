# wolay platform for OpenROAD-flow-scripts, on the 4.08 um template

export PROCESS = 130

# make block copies the kit's and the flow's files into PLATFORM_BUILD, and the
# cells' LEF, Liberty and GDS come from our own build.
WOLAY_ROOT     ?= $(abspath $(PLATFORM_DIR)/../..)
export PLATFORM_BUILD = $(WORK_HOME)/platform

# Libraries
# SC_LEF goes to a single read_lef, so the site and every cell are in one file.
export TECH_LEF  = $(PLATFORM_BUILD)/sky130_fd_sc_hd__nom.tlef
export SC_LEF    = $(PLATFORM_BUILD)/wolay.lef
export LIB_FILES = $(WOLAY_ROOT)/build/lib/wolay__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(WOLAY_ROOT)/build/gds/*.gds)) $(ADDITIONAL_GDS)

export DONT_USE_CELLS += tap_1 fill_1
export FILL_CELLS = fill_1

export TIEHI_CELL_AND_PORT = conb_1 HI
export TIELO_CELL_AND_PORT = conb_1 LO
export MIN_BUF_CELL_AND_PORTS = buf_2 A X

# Floorplan
export PLACE_SITE = wolay_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# Place
export PLACE_DENSITY ?= 0.60

# Route
# Pins are on li1, so the router reaches them through mcon from met1.
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5

# Parasitics, from the flow's sky130hd platform (see setRC.tcl)
export RCX_RULES = $(PLATFORM_BUILD)/rcx_patterns.rules

# Finish
export KLAYOUT_TECH_FILE = $(PLATFORM_BUILD)/wolay.lyt
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
