.subckt tu_lsup_1 A X VPWR VGND VPB VNB VDDL
Xin_p a_b A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.48 nf=1 m=1
Xin_n a_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xdown_q q a_b VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
Xdown_q_b1 q_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.73 nf=1 m=1
Xdown_q_b2 q_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.73 nf=1 m=1
Xdown_q_b3 q_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.73 nf=1 m=1
Xdown_q_b4 q_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.73 nf=1 m=1
Xdown_q_b5 q_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.73 nf=1 m=1
Xup_q q q_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
Xup_q_b q_b q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 nf=1 m=1
Xout_p X q_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
Xout_n X q_b VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.655 nf=1 m=1
.ends
