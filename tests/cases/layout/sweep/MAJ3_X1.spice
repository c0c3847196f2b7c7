* MAJ3_X1 at the sizing sweep's sizes, whose p strip is short enough to end on the inverter's contact
.subckt MAJ3_X1 A B C VGND VNB VPB VPWR X
XMPA cmp A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.85 nf=1 m=1
XMPB cmp B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.85 nf=1 m=1
XMNC cmp C VGND VNB sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 m=1
XMND cmp VPWR VGND VNB sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=1
XMNO X cmp VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMPO X cmp VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 m=1
.ends
