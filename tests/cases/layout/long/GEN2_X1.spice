* hand-written: GEN2_X1 with long channels, G1 in two fingers of 0.42/1.0, output inverter as committed
.subckt GEN2_X1 G1 P1 G0 VGND VNB VPB VPWR X
*.PININFO G1:I P1:I G0:I VGND:B VNB:B VPB:B VPWR:B X:O
XMPP1 cmp P1 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 m=1
XMPG0 cmp G0 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 m=1
XMNG1 cmp G1 VGND VNB sky130_fd_pr__nfet_01v8 L=1.0 W=0.84 nf=2 m=1
XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=4.0 W=0.42 nf=1 m=1
XMNO X cmp VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=2 m=1
.ends
