* tap_1 written by hand: no devices
.subckt tap_1 VGND VPWR
Cw0 VGND VPWR 3.63e-16
.ends tap_1
