* nfet widths under the model bins (0.36 um, and 0.415 um per finger)
.subckt NARROW D G S B
XMN360 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.36 nf=1 m=1
XMN415 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.83 nf=2 m=1
.ends
