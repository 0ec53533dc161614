* folded.spice with the second finger's nets and model in lower case, and L written
* with more digits: SPICE reads both fingers alike
.subckt inv_1 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=0.7375 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 y a vpwr vpb SKY130_FD_PR__PFET_01V8 w=0.7375 l=0.1500
.ends inv_1
