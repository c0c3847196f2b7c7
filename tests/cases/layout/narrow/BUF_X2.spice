* BUF_X2 at the least widths, the output stage a quarter under the committed one
.subckt BUF_X2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XMNA an A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPA an A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNO X an VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1
XMPO X an VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=4 m=1
.ends
