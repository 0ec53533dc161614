* A capacitor value with a doubled suffix
.subckt wddl_and2_1 A_F A_T B_F B_T VGND VNB VPB VPWR Y_F Y_T
Cw1 Y_T VGND 1ff
.ends
