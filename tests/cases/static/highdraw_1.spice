* Stand-in: 500 nA at A = 0 through RA, 1800 nA at A = 1 through G1 (vdd = 1.8)
.subckt highdraw_1 A VGND VNB VPB VPWR Y
RA VPWR A 3.6meg
G1 VPWR VGND A VGND 1u
RY Y VGND 1meg
.ends highdraw_1
