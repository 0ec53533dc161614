* the fingers of folded.spice in the other order
.subckt inv_1 A VGND VNB VPB VPWR Y
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7375 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=0.7375 l=0.15
.ends inv_1
