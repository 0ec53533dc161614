* Stand-in for wddl_and2_1 whose true rail pulses while A_T rises, then settles
* where its table says. In value 10 the pulse meets the rising false rail.
.subckt wddl_and2_1 A_F A_T B_F B_T VGND VNB VPB VPWR Y_F Y_T
Rlate A_T a_late 200k
Clate a_late VGND 1f
Btrue Y_T VGND V=min(v(VPWR), max(0, v(A_T)*v(B_T)/v(VPWR) + 4*(v(A_T)-v(a_late))))
Bfalse Y_F VGND V=min(v(VPWR), v(A_F) + v(B_F) - v(A_F)*v(B_F)/v(VPWR))
Rsupply VPWR VGND 1meg
Ctrue Y_T VGND 1f
Cfalse Y_F VGND 1.2f
.ends
