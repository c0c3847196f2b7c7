* INV_X1 stand-in whose supply current, charge and delays follow by hand, for tests/test_benches.py.
* The pull-up (10 kOhm) conducts while A is below 0.6 V and the pull-down (5 kOhm) while it is above
* 1.2 V, so they never conduct together. 18 kOhm lies from VPWR to VGND while A is above 0.9 V and
* 36 kOhm while it is below. Each conductance turns over within about 0.1 V of its level, smoothly
* enough for a 10 ps time step. Y carries 10 fF and A 2 fF.
.subckt INV_X1 A VGND VNB VPB VPWR Y
BUP VPWR Y I = V(VPWR,Y) / 10k / (1 + exp((V(A,VGND) - 0.6) / 0.05))
BDOWN Y VGND I = V(Y,VGND) / 5k / (1 + exp((1.2 - V(A,VGND)) / 0.05))
BHIGH VPWR VGND I = V(VPWR,VGND) / 18k / (1 + exp((0.9 - V(A,VGND)) / 0.05))
BLOW VPWR VGND I = V(VPWR,VGND) / 36k / (1 + exp((V(A,VGND) - 0.9) / 0.05))
CY Y VGND 10f
CA A VGND 2f
.ends INV_X1
