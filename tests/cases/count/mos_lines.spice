* inv_1 written with M elements
.subckt inv_1 A VGND VNB VPB VPWR Y
M0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.475 l=0.15
M1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends inv_1
