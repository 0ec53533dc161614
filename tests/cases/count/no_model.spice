* nand2_1 with one device line that has lost its model
.subckt nand2_1 A B VGND VNB VPB VPWR Y
X0 VGND B y_n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.475 l=0.15
X2 VPWR B Y VPB w=1.475 l=0.15
X3 y_n1 A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends nand2_1
