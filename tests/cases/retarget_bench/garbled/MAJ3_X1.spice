* MAJ3_X1 cut off before its .ends
.subckt MAJ3_X1 A B C VGND VNB VPB VPWR X
RA A mean 3k
RB B mean 3k
RC C mean 3k
Bdrive drive VGND V = 0.9 * V(VPWR) - 0.8 * V(mean)
