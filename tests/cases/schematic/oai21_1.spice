* oai21_1, written by wolay/schematic.tcl from tests/cases/schematic/oai21_1.tcl
.subckt oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0 Y A1 _Y_n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.840 l=0.15
XMN1 Y A2 _Y_n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.840 l=0.15
XMN2 _Y_n1 B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.840 l=0.15
XMP0 Y A1 _Y_p1 VPB sky130_fd_pr__pfet_01v8 w=2.840 l=0.15
XMP1 _Y_p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.840 l=0.15
XMP2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.420 l=0.15
.ends
