* MAJ3_X1 of ideal parts, with V(cmp) = (1 + g) VPWR/2 - g V(mean) and g = -0.5.
* V(cmp) lies g VPWR/6 below VPWR/2 on T0 and as far above it on F0, and V_M is VPWR/2,
* so the least Delta V is -150 mV at 1.8 V (every bearing vector is decided wrongly)
.subckt MAJ3_X1 A B C VGND VNB VPB VPWR X
RA A mean 3k
RB B mean 3k
RC C mean 3k
Bdrive drive VGND V = 0.25 * V(VPWR) + 0.5 * V(mean)
Rcmp drive cmp 1k
Bout X VGND V = V(VPWR) - V(cmp)
.ends MAJ3_X1
