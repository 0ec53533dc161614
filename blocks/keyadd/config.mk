# keyadd on the wolay platform

export DESIGN_NAME = keyadd
export PLATFORM    = wolay
export PLATFORM_DIR = $(abspath $(dir $(DESIGN_CONFIG))../platform)
export DESIGN_DIR  = $(abspath $(dir $(DESIGN_CONFIG)))

# The structural netlist goes straight to the floorplan, with no synthesis.
export VERILOG_FILES = $(DESIGN_DIR)/keyadd.v
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/keyadd.v
export SDC_FILE = $(DESIGN_DIR)/keyadd.sdc

# Keep the netlist
# Every instance and signal net is dont_touch before the floorplan, so no step
# removes, resizes or buffers a cell. The WDDL outputs drive their ports
# themselves, and a buffer on one rail of a pair would unbalance it.
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS = 1

# Floorplan
# The core starts one row up and ten sites in, on multiples of 4.08 um and
# 0.46 um, so the rows are not snapped.
export DIE_AREA  = 0 0 48.76 48.96
export CORE_AREA = 4.60 4.08 44.16 44.88

# The cells and taps fill 62% of the core, above the platform's 0.60, which
# global placement would raise with a warning (GPL-0302).
export PLACE_DENSITY = 0.65

# Threads
# On 8 threads, global placement took 8 to 10 s while two ngspice jobs shared
# the machine, against 0.5 s on 2 threads. The result is the same either way,
# so the flow gets two whatever the machine has.
export NUM_CORES = 2

# Seeds and limits
export OR_SEED = 7
export DETAILED_ROUTE_END_ITERATION = 20
