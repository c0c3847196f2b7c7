* GEN3_X1 with every comparator device at three times its nf (W per finger and L kept), an odd count of delta fingers
.subckt GEN3_X1 G2 P2 G1 P1 G0 VGND VNB VPB VPWR X
*.PININFO G2:I P2:I G1:I P1:I G0:I VGND:B VNB:B VPB:B VPWR:B X:O
XMPP2 cmp P2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W=9.9 nf=12 m=1
XMPP1 cmp P1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W=3.3 nf=6 m=1
XMPG0 cmp G0 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.18 W=3.3 nf=6 m=1
XMNG2 cmp G2 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=12 m=1
XMNG1 cmp G1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=6 m=1
XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=2.0 W=1.26 nf=3 m=1
XMNO X cmp VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=2 m=1
.ends
