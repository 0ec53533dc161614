* Stand-in: 1000 nA while A = 0 through RA, 900 nA while B = 1 through GB (vdd = 1.8)
.subckt middraw_1 A B VGND VNB VPB VPWR Y
RA VPWR A 1.8meg
GB VPWR VGND B VGND 0.5u
RY Y VGND 1meg
.ends middraw_1
