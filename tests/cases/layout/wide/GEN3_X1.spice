* GEN3_X1 with wide units: five fingers on G2, P2 in six fingers and an output inverter of two fingers each
.subckt GEN3_X1 G2 P2 G1 P1 G0 VGND VNB VPB VPWR X
XMPP2 cmp P2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4.2 nf=6 m=1
XMPP1 cmp P1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=2 m=1
XMPG0 cmp G0 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=2 m=1
XMNG2 cmp G2 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 nf=5 m=1
XMNG1 cmp G1 VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=2 m=1
XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 m=1
XMNO X cmp VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=2 m=1
XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=2 m=1
.ends
