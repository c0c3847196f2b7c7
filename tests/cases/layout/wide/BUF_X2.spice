* BUF_X2 with both first-stage devices in two fingers and the output stage a quarter over the committed one
.subckt BUF_X2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XMNA an A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1
XMPA an A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.7 nf=2 m=1
XMNO X an VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.35 nf=3 m=1
XMPO X an VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=5 m=1
.ends
