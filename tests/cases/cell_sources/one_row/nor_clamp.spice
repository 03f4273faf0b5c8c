.subckt nor_clamp A ISO X VPWR VGND VPB VNB
Xp_iso m ISO VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.65 nf=1 m=1
Xp_a X A m VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xn_iso X ISO VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
Xn_a X A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
