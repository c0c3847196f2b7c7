* MAJ3_X1 with a long delta device, a longer n input and an output inverter of two p fingers
.subckt MAJ3_X1 A B C VGND VNB VPB VPWR X
XMPA cmp A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 m=1
XMPB cmp B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 m=1
XMNC cmp C VGND VNB sky130_fd_pr__nfet_01v8 L=0.18 W=0.5 nf=1 m=1
XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=1.2 W=0.42 nf=1 m=1
XMNO X cmp VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=2 m=1
.ends
