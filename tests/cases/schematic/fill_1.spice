* fill_1, written by wolay/schematic.tcl from cells/fill_1.tcl
.subckt fill_1 VGND VNB VPB VPWR
.ends
