v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -270 320 -220 {lab=cmp}
N 320 -220 320 -170 {lab=cmp}
N 580 -270 580 -220 {lab=cmp}
N 580 -220 580 -170 {lab=cmp}
N 840 -270 840 -220 {lab=cmp}
N 840 -220 840 -170 {lab=cmp}
N 320 -220 580 -220 {lab=cmp}
N 580 -220 840 -220 {lab=cmp}
N 840 -220 960 -220 {lab=cmp}
N 960 -220 1060 -220 {lab=cmp}
N 1060 -300 1060 -220 {lab=cmp}
N 1060 -220 1060 -140 {lab=cmp}
N 1100 -270 1100 -220 {lab=X}
N 1100 -220 1100 -170 {lab=X}
N 1100 -220 1180 -220 {lab=X}
N 240 -300 280 -300 {lab=P2}
N 500 -300 540 -300 {lab=P1}
N 760 -300 800 -300 {lab=G0}
N 240 -140 280 -140 {lab=G2}
N 500 -140 540 -140 {lab=G1}
N 760 -140 800 -140 {lab=VPWR}
N 320 -360 320 -330 {lab=VPWR}
N 580 -360 580 -330 {lab=VPWR}
N 840 -360 840 -330 {lab=VPWR}
N 1100 -360 1100 -330 {lab=VPWR}
N 320 -110 320 -80 {lab=VGND}
N 580 -110 580 -80 {lab=VGND}
N 840 -110 840 -80 {lab=VGND}
N 1100 -110 1100 -80 {lab=VGND}
N 320 -300 360 -300 {lab=VPB}
N 580 -300 620 -300 {lab=VPB}
N 840 -300 880 -300 {lab=VPB}
N 1100 -300 1140 -300 {lab=VPB}
N 320 -140 360 -140 {lab=VNB}
N 580 -140 620 -140 {lab=VNB}
N 840 -140 880 -140 {lab=VNB}
N 1100 -140 1140 -140 {lab=VNB}
C {devices/ipin.sym} 160 -550 0 0 {name=p1 lab=G2}
C {devices/ipin.sym} 160 -520 0 0 {name=p2 lab=P2}
C {devices/ipin.sym} 160 -490 0 0 {name=p3 lab=G1}
C {devices/ipin.sym} 160 -460 0 0 {name=p4 lab=P1}
C {devices/ipin.sym} 160 -430 0 0 {name=p5 lab=G0}
C {devices/iopin.sym} 220 -550 0 0 {name=p6 lab=VGND}
C {devices/iopin.sym} 220 -520 0 0 {name=p7 lab=VNB}
C {devices/iopin.sym} 220 -490 0 0 {name=p8 lab=VPB}
C {devices/iopin.sym} 220 -460 0 0 {name=p9 lab=VPWR}
C {devices/opin.sym} 1180 -220 0 0 {name=p10 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPP2
W=3.30
L=0.18
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MPP1
W=1.10
L=0.18
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 820 -300 0 0 {name=MPG0
W=1.10
L=0.18
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MNG2
W=2.10
L=0.15
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -140 0 0 {name=MNG1
W=0.84
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 820 -140 0 0 {name=MND
W=0.42
L=2.00
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -140 0 0 {name=MNO
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -300 0 0 {name=MPO
W=1.20
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l1 lab=P2}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l2 lab=P1}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l3 lab=G0}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l4 lab=G2}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l5 lab=G1}
C {devices/lab_pin.sym} 760 -140 0 0 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 960 -220 0 0 {name=l7 lab=cmp}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l8 lab=VPWR}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 840 -360 0 0 {name=l10 lab=VPWR}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l11 lab=VPWR}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l12 lab=VGND}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l13 lab=VGND}
C {devices/lab_pin.sym} 840 -80 0 0 {name=l14 lab=VGND}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l15 lab=VGND}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l16 lab=VPB}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l17 lab=VPB}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l18 lab=VPB}
C {devices/lab_pin.sym} 1140 -300 0 1 {name=l19 lab=VPB}
C {devices/lab_pin.sym} 360 -140 0 1 {name=l20 lab=VNB}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l21 lab=VNB}
C {devices/lab_pin.sym} 880 -140 0 1 {name=l22 lab=VNB}
C {devices/lab_pin.sym} 1140 -140 0 1 {name=l23 lab=VNB}
