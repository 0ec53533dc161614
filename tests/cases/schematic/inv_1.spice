* inv_1, written by wolay/schematic.tcl from cells/inv_1.tcl
.subckt inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.420 l=0.15
.ends
