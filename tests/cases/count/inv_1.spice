* inv_1 written by hand in the form that Magic extracts
.subckt inv_1 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.413 pd=3.51 as=0.413 ps=3.51 w=1.475 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
Cw0 A VGND 2.081e-17
Cw1 A Y 5.453e-17
Cw2 VPWR Y 2.7585e-16
.ends inv_1
