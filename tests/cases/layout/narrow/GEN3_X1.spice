* GEN3_X1 at the least widths, every input in fingers of 0.42 um
.subckt GEN3_X1 G2 P2 G1 P1 G0 VGND VNB VPB VPWR X
XMPP2 cmp P2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=3 m=1
XMPP1 cmp P1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPG0 cmp G0 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNG2 cmp G2 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=5 m=1
XMNG1 cmp G1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1
XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 m=1
XMNO X cmp VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
