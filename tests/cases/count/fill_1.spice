* fill_1 written by hand: parasitics only
.subckt fill_1 VGND VNB VPB VPWR
Cw0 VGND VPWR 8.25e-18
Cw1 VGND vnb_ 1.1724e-16
Rfloat0 vnb_ 0 1e15
Rfloat1 vpb_ 0 1e15
.ends fill_1
