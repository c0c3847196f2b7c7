* TIE at the least widths, with the nFET first
.subckt TIE VGND VNB VPB VPWR HI LO
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
