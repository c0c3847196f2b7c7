* BUF_X2 with the widest single n finger and the p device in two fingers in the first stage, output stage as committed
.subckt BUF_X2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XMNA an A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMPA an A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=2 m=1
XMNO X an VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=2 m=1
XMPO X an VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3.2 nf=4 m=1
.ends
