* AND4_X1 with the widest single p fingers at the longest input L, the longest delta device and the widest output pFET in three fingers
.subckt AND4_X1 A B C D VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I D:I VGND:B VNB:B VPB:B VPWR:B X:O
XMPA cmp A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.865 nf=1 m=1
XMPB cmp B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.865 nf=1 m=1
XMPC cmp C VPWR VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.865 nf=1 m=1
XMPD cmp D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.865 nf=1 m=1
XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=3.0 W=0.42 nf=1 m=1
XMNO X cmp VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.95 nf=3 m=1
.ends
