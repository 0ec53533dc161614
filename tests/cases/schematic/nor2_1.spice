* nor2_1, written by wolay/schematic.tcl from tests/cases/schematic/nor2_1.tcl
.subckt nor2_1 A B VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.15
XMP0 Y A _Y_p1 VPB sky130_fd_pr__pfet_01v8 w=2.840 l=0.15
XMP1 _Y_p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.840 l=0.15
.ends
