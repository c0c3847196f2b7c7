* INV_X1 with both devices wider than their bands (two fingers each)
.subckt INV_X1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=4 m=1
.ends
