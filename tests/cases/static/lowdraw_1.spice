* Stand-in: 1000 nA at A = 0 through RA, 450 nA at A = 1 through G1 (vdd = 1.8)
.subckt lowdraw_1 A VGND VNB VPB VPWR Y
RA VPWR A 1.8meg
G1 VPWR VGND A VGND 0.25u
RY Y VGND 1meg
.ends lowdraw_1
