* inv_1 with a capacitor parameter that has no value
.subckt inv_1 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.475 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 A VGND 2.081e-17 m=
.ends inv_1
