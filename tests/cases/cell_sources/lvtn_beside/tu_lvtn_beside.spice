.subckt tu_lvtn_beside A X VPWR VGND VPB VNB VDDL
Xin_p a_b A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.48 nf=1 m=1
Xlow X a_b VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
Xplain X A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
Xup X a_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
.ends
