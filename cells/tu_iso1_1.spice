.subckt tu_iso1_1 A ISO X VPWR VGND VPB VNB
Xnor_iso_p stack ISO VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.18 W=0.84 nf=1 m=1
Xnor_a_p x_b A stack VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 nf=1 m=1
Xnor_a_n x_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xnor_iso_n x_b ISO VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xout_p X x_b VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 nf=1 m=1
Xout_n X x_b VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
.ends
