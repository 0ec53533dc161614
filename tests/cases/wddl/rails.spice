* wddl_and2_1's rails by hand: Y_T 1.0 fF with the coupling to Y_F, Y_F 0.9499 fF
.subckt wddl_and2_1 A_F A_T B_F B_T VGND VNB VPB VPWR Y_F Y_T
Cw0 A_T B_T 1f
Cw1 Y_T VGND 0.6f
Cw2 Y_T Y_F 0.1f
Cw3 VPWR Y_T 3e-16
Cw4 Y_F VGND 0.8499f
Cw5 f Y_F 0
.ends
