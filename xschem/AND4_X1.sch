v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -270 320 -220 {lab=cmp}
N 240 -300 280 -300 {lab=A}
N 320 -360 320 -330 {lab=VPWR}
N 320 -300 360 -300 {lab=VPB}
N 580 -270 580 -220 {lab=cmp}
N 500 -300 540 -300 {lab=B}
N 580 -360 580 -330 {lab=VPWR}
N 580 -300 620 -300 {lab=VPB}
N 840 -270 840 -220 {lab=cmp}
N 760 -300 800 -300 {lab=C}
N 840 -360 840 -330 {lab=VPWR}
N 840 -300 880 -300 {lab=VPB}
N 1100 -270 1100 -220 {lab=cmp}
N 1020 -300 1060 -300 {lab=D}
N 1100 -360 1100 -330 {lab=VPWR}
N 1100 -300 1140 -300 {lab=VPB}
N 580 -220 580 -170 {lab=cmp}
N 500 -140 540 -140 {lab=VPWR}
N 580 -110 580 -80 {lab=VGND}
N 580 -140 620 -140 {lab=VNB}
N 320 -220 580 -220 {lab=cmp}
N 580 -220 840 -220 {lab=cmp}
N 840 -220 1100 -220 {lab=cmp}
N 1100 -220 1320 -220 {lab=cmp}
N 1320 -300 1320 -220 {lab=cmp}
N 1320 -220 1320 -140 {lab=cmp}
N 1360 -270 1360 -220 {lab=X}
N 1360 -220 1360 -170 {lab=X}
N 1360 -220 1440 -220 {lab=X}
N 1360 -360 1360 -330 {lab=VPWR}
N 1360 -110 1360 -80 {lab=VGND}
N 1360 -300 1400 -300 {lab=VPB}
N 1360 -140 1400 -140 {lab=VNB}
C {devices/ipin.sym} 160 -520 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 160 -490 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 160 -460 0 0 {name=p3 lab=C}
C {devices/ipin.sym} 160 -430 0 0 {name=p4 lab=D}
C {devices/iopin.sym} 220 -520 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} 220 -490 0 0 {name=p6 lab=VNB}
C {devices/iopin.sym} 220 -460 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} 220 -430 0 0 {name=p8 lab=VPWR}
C {devices/opin.sym} 1440 -220 0 0 {name=p9 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPA
W=0.70
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MPB
W=0.70
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 820 -300 0 0 {name=MPC
W=0.70
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -300 0 0 {name=MPD
W=0.70
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -140 0 0 {name=MND
W=0.42
L=1.50
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -140 0 0 {name=MNO
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -300 0 0 {name=MPO
W=1.20
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l3 lab=VPB}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l4 lab=B}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l6 lab=VPB}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l7 lab=C}
C {devices/lab_pin.sym} 840 -360 0 0 {name=l8 lab=VPWR}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l9 lab=VPB}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l10 lab=D}
C {devices/lab_pin.sym} 1100 -360 0 0 {name=l11 lab=VPWR}
C {devices/lab_pin.sym} 1140 -300 0 1 {name=l12 lab=VPB}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l13 lab=VPWR}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l14 lab=VGND}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l15 lab=VNB}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l16 lab=cmp}
C {devices/lab_pin.sym} 1360 -360 0 0 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 1360 -80 0 0 {name=l18 lab=VGND}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l19 lab=VPB}
C {devices/lab_pin.sym} 1400 -140 0 1 {name=l20 lab=VNB}
