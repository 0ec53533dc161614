* aoi31_1, written by wolay/schematic.tcl from tests/cases/schematic/aoi31_1.tcl
.subckt aoi31_1 A1 A2 A3 B1 VGND VNB VPB VPWR Y
XMN0 Y A1 _Y_n1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.260 l=0.15
XMN1 _Y_n1 A2 _Y_n2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.260 l=0.15
XMN2 _Y_n2 A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.260 l=0.15
XMN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.15
XMP0 Y A1 _Y_p1 VPB sky130_fd_pr__pfet_01v8 w=2.840 l=0.15
XMP1 Y A2 _Y_p1 VPB sky130_fd_pr__pfet_01v8 w=2.840 l=0.15
XMP2 Y A3 _Y_p1 VPB sky130_fd_pr__pfet_01v8 w=2.840 l=0.15
XMP3 _Y_p1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.840 l=0.15
.ends
