* wddl_and2_1's rails by hand: Y_T 1.0 fF, Y_F 0.9501 fF
.subckt wddl_and2_1 A_F A_T B_F B_T VGND VNB VPB VPWR Y_F Y_T
Cw1 Y_T VGND 0.9f
Cw2 Y_T Y_F 0.1f
Cw4 Y_F VGND 0.8501f
.ends
