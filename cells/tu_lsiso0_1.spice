.subckt tu_lsiso0_1 A ISO X VPWR VGND VPB VNB VDDL
Xin_p a_b A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.48 nf=1 m=1
Xin_n a_b A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xiso_p iso_b ISO VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
Xiso_n iso_b ISO VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xdown_q q a_b VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
Xclamp_q q ISO VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xcut q_b iso_b mid VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=1.565 nf=1 m=1
Xdown_q_b mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.565 nf=1 m=1
Xup_q q q_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.18 W=0.42 nf=1 m=1
Xup_q_b q_b q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 m=1
Xout_p X q_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.18 W=0.9 nf=1 m=1
Xout_n X q_b VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.655 nf=1 m=1
.ends
