* inv_1 with its pull-down drawn as two devices in series, both gated by A
.subckt inv_1 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.475 l=0.15
X1 VGND A y_n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X2 y_n1 A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends inv_1
