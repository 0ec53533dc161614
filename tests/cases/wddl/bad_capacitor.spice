* A capacitor with a multiplier, which the bench does not read
.subckt wddl_and2_1 A_F A_T B_F B_T VGND VNB VPB VPWR Y_F Y_T
Cw1 Y_F VGND 1f
Cw3 Y_T VGND 1f m=2
.ends
