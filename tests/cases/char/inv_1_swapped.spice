* inv_1 with its output port listed first, unlike the layout's port order
.subckt inv_1 Y A VGND VNB VPB VPWR
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.475 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends inv_1
