* MAJ3_X1 of ideal parts, with V(cmp) = (1 + g) VPWR/2 - g V(mean) and g = 1.
* V(cmp) lies g VPWR/6 below VPWR/2 on T0 and as far above it on F0, and V_M is VPWR/2,
* so the least Delta V is 300 mV at 1.8 V
.subckt MAJ3_X1 A B C VGND VNB VPB VPWR X
RA A mean 3k
RB B mean 3k
RC C mean 3k
Bdrive drive VGND V = V(VPWR) - V(mean)
Rcmp drive cmp 1k
Bout X VGND V = V(VPWR) - V(cmp)
.ends MAJ3_X1
* GEN2_X1 of ideal parts, with V(cmp) = (1 + g) VPWR/2 - g 4/3 V(mean) and g = 1.
* V(cmp) lies g VPWR/6 below VPWR/2 on T0 and as far above it on F0, and V_M is VPWR/2,
* so the least Delta V is 300 mV at 1.8 V
.subckt GEN2_X1 G1 P1 G0 VGND VNB VPB VPWR X
RG1 G1 mean 1.5k
RP1 P1 mean 3k
RG0 G0 mean 3k
Bdrive drive VGND V = V(VPWR) - 4/3 * V(mean)
Rcmp drive cmp 1k
Bout X VGND V = V(VPWR) - V(cmp)
.ends GEN2_X1
