* nand2_1 written by hand, with continuation lines and a resistor
.subckt nand2_1 A B VGND VNB VPB VPWR Y
X0 VGND B y_n1 VNB sky130_fd_pr__nfet_01v8_lvt
+ ad=0.2352 pd=2.24 as=0.1302 ps=1.15
+ w=0.84 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.475 l=0.15
X2 VPWR B Y VPB
+ sky130_fd_pr__pfet_01v8 w=1.475 l=0.15
X3 y_n1 A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
Cw0 A B 8.864e-17
Rw0 Y Y_1 12.5
Cw1 Y_1 VGND 0.25f
.ends nand2_1
