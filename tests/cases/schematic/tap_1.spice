* tap_1, written by wolay/schematic.tcl from cells/tap_1.tcl
.subckt tap_1 VGND VPWR
.ends
