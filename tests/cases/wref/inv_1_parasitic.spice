* inv_1 written by hand in the flat form of an extracted netlist, ports in another order
.subckt inv_1 VPWR VGND A
+ Y VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1134 pd=0.96 as=0.1134 ps=0.96 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3983 pd=2.015 as=0.3983 ps=2.015 w=1.475 l=0.15
C0 A Y 0.12f
C1 Y VGND 0.35f
C2 Y VPWR 0.31f
C3 A VGND 0.21f
C4 A VPWR 0.18f
C5 VPWR VGND 1.2f
.ends

.end
