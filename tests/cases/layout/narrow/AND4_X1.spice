* AND4_X1 at the least widths, with the shortest delta device, so that the delta ends on a VGND contact of its own
.subckt AND4_X1 A B C D VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I D:I VGND:B VNB:B VPB:B VPWR:B X:O
XMPA cmp A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPB cmp B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPC cmp C VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPD cmp D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNO X cmp VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 m=1
.ends
