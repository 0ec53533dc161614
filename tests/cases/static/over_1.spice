* Stand-in: 1.8 V / 17821782.18 ohm = 101 nA
.subckt over_1 VGND VPWR
R1 VPWR VGND 17821782.18
.ends over_1
