* a GEN2_X1 under the file name of MAJ3_X1
.subckt GEN2_X1 G1 P1 G0 VGND VNB VPB VPWR X
RG1 G1 mean 1.5k
RP1 P1 mean 3k
RG0 G0 mean 3k
Bdrive drive VGND V = 1.1 * V(VPWR) - 1.6 * V(mean)
Rcmp drive cmp 1k
Bout X VGND V = V(VPWR) - V(cmp)
.ends GEN2_X1
