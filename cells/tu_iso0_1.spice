.subckt tu_iso0_1 A ISO X VPWR VGND VPB VNB
Xpass_p pass ISO VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.18 W=0.84 nf=1 m=1
Xpass_n pass ISO VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xnand_a_p x_b A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xnand_pass_p x_b pass VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xnand_pass_n x_b pass stack VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
Xnand_a_n stack A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
Xout_p X x_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
Xout_n X x_b VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
.ends
