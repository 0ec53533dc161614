* nand2_1, written by wolay/schematic.tcl from cells/nand2_1.tcl
.subckt nand2_1 A B VGND VNB VPB VPWR Y
XMN0 Y A _Y_n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.840 l=0.15
XMN1 _Y_n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.840 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.420 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.420 l=0.15
.ends
