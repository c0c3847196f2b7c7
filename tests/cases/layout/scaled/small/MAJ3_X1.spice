* MAJ3_X1 with every comparator device at twice its nf (W per finger and L kept)
.subckt MAJ3_X1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B X:O
XMPA cmp A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.3 W=1.4 nf=2 m=1
XMPB cmp B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.3 W=1.4 nf=2 m=1
XMNC cmp C VGND VNB sky130_fd_pr__nfet_01v8 L=1.0 W=0.84 nf=2 m=1
XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=2.0 W=0.84 nf=2 m=1
XMNO X cmp VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=2 m=1
.ends
