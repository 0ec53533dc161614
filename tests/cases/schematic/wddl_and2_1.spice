* wddl_and2_1, written by wolay/schematic.tcl from tests/cases/schematic/wddl_and2_1.tcl
.subckt wddl_and2_1 A_F A_T B_F B_T VGND VNB VPB VPWR Y_F Y_T
XMN0 t A_T _t_n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.840 l=0.15
XMN1 _t_n1 B_T VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.840 l=0.15
XMP0 t A_T VPWR VPB sky130_fd_pr__pfet_01v8 w=1.420 l=0.15
XMP1 t B_T VPWR VPB sky130_fd_pr__pfet_01v8 w=1.420 l=0.15
XMN2 Y_T t VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.15
XMP2 Y_T t VPWR VPB sky130_fd_pr__pfet_01v8 w=1.420 l=0.15
XMN3 f A_F VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.15
XMN4 f B_F VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.15
XMP3 f A_F _f_p1 VPB sky130_fd_pr__pfet_01v8 w=2.840 l=0.15
XMP4 _f_p1 B_F VPWR VPB sky130_fd_pr__pfet_01v8 w=2.840 l=0.15
XMN5 Y_F f VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.420 l=0.15
XMP5 Y_F f VPWR VPB sky130_fd_pr__pfet_01v8 w=1.420 l=0.15
.ends
