v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -270 320 -220 {lab=an}
N 320 -220 320 -170 {lab=an}
N 320 -220 540 -220 {lab=an}
N 280 -300 280 -220 {lab=A}
N 280 -220 280 -140 {lab=A}
N 200 -220 280 -220 {lab=A}
N 540 -300 540 -220 {lab=an}
N 540 -220 540 -140 {lab=an}
N 580 -270 580 -220 {lab=X}
N 580 -220 580 -170 {lab=X}
N 580 -220 660 -220 {lab=X}
N 320 -360 320 -330 {lab=VPWR}
N 320 -110 320 -80 {lab=VGND}
N 320 -300 360 -300 {lab=VPB}
N 320 -140 360 -140 {lab=VNB}
N 580 -360 580 -330 {lab=VPWR}
N 580 -110 580 -80 {lab=VGND}
N 580 -300 620 -300 {lab=VPB}
N 580 -140 620 -140 {lab=VNB}
C {devices/ipin.sym} 200 -220 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 60 -460 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 60 -430 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 60 -400 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 60 -370 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 660 -220 0 0 {name=p6 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MNA
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPA
W=1.40
L=0.15
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -140 0 0 {name=MNO
W=1.10
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MPO
W=3.20
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l1 lab=an}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l3 lab=VGND}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l4 lab=VPB}
C {devices/lab_pin.sym} 360 -140 0 1 {name=l5 lab=VNB}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l9 lab=VNB}
