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
N 320 -220 580 -220 {lab=cmp}
N 580 -220 700 -220 {lab=cmp}
N 700 -220 820 -220 {lab=cmp}
N 820 -300 820 -220 {lab=cmp}
N 820 -220 820 -140 {lab=cmp}
N 860 -270 860 -220 {lab=X}
N 860 -220 860 -170 {lab=X}
N 860 -220 940 -220 {lab=X}
N 240 -300 280 -300 {lab=A}
N 500 -300 540 -300 {lab=B}
N 240 -140 280 -140 {lab=C}
N 500 -140 540 -140 {lab=VPWR}
N 320 -360 320 -330 {lab=VPWR}
N 580 -360 580 -330 {lab=VPWR}
N 860 -360 860 -330 {lab=VPWR}
N 320 -110 320 -80 {lab=VGND}
N 580 -110 580 -80 {lab=VGND}
N 860 -110 860 -80 {lab=VGND}
N 320 -300 360 -300 {lab=VPB}
N 580 -300 620 -300 {lab=VPB}
N 860 -300 900 -300 {lab=VPB}
N 320 -140 360 -140 {lab=VNB}
N 580 -140 620 -140 {lab=VNB}
N 860 -140 900 -140 {lab=VNB}
C {devices/ipin.sym} 160 -520 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 160 -490 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 160 -460 0 0 {name=p3 lab=C}
C {devices/iopin.sym} 220 -520 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} 220 -490 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} 220 -460 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} 220 -430 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} 940 -220 0 0 {name=p8 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPA
W=2.10
L=0.30
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MPB
W=2.10
L=0.30
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MNC
W=1.26
L=1.00
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -140 0 0 {name=MND
W=1.26
L=2.00
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 840 -140 0 0 {name=MNO
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 0 {name=MPO
W=1.20
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l2 lab=B}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l3 lab=C}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l4 lab=VPWR}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l5 lab=cmp}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l7 lab=VPWR}
C {devices/lab_pin.sym} 860 -360 0 0 {name=l8 lab=VPWR}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l9 lab=VGND}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l10 lab=VGND}
C {devices/lab_pin.sym} 860 -80 0 0 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l12 lab=VPB}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l13 lab=VPB}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l14 lab=VPB}
C {devices/lab_pin.sym} 360 -140 0 1 {name=l15 lab=VNB}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l16 lab=VNB}
C {devices/lab_pin.sym} 900 -140 0 1 {name=l17 lab=VNB}
