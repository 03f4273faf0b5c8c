.subckt two_row_sample A X VPWR VGND VPB VNB VDDL
Xin_p a_b A VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.15 W=0.48 nf=1 m=1
Xin_n a_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xpull q a_b VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
Xload q q VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
Xout_p X q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xout_n X q VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
