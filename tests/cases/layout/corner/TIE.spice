* TIE with the widest single finger of each band and a longer pFET gate
.subckt TIE VGND VNB VPB VPWR HI LO
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 L=0.5 W=0.865 nf=1 m=1
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
