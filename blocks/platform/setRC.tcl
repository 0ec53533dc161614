# The flow sources this file from PLATFORM_DIR by name. The layer RC itself is
# sky130hd's, copied into the build by make block.
source $::env(PLATFORM_BUILD)/setRC.tcl
