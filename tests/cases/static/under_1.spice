* Stand-in: 1.8 V / 18181818.18 ohm = 99 nA
.subckt under_1 VGND VPWR
R1 VPWR VGND 18181818.18
.ends under_1
