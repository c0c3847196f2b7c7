* INV_X1 with a pFET of three fingers and the widest single n finger
.subckt INV_X1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=3 m=1
.ends
