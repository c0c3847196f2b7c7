v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -360 320 -330 {lab=VPWR}
N 320 -300 360 -300 {lab=VPB}
N 240 -300 280 -300 {lab=LO}
N 320 -270 320 -230 {lab=HI}
N 320 -230 420 -230 {lab=HI}
N 320 -190 320 -170 {lab=LO}
N 320 -190 420 -190 {lab=LO}
N 240 -140 280 -140 {lab=HI}
N 320 -140 360 -140 {lab=VNB}
N 320 -110 320 -80 {lab=VGND}
C {devices/iopin.sym} 60 -460 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 60 -430 0 0 {name=p2 lab=VNB}
C {devices/iopin.sym} 60 -400 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 60 -370 0 0 {name=p4 lab=VPWR}
C {devices/opin.sym} 420 -230 0 0 {name=p5 lab=HI}
C {devices/opin.sym} 420 -190 0 0 {name=p6 lab=LO}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l2 lab=VPB}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l3 lab=LO}
C {devices/lab_pin.sym} 240 -140 0 0 {name=l4 lab=HI}
C {devices/lab_pin.sym} 360 -140 0 1 {name=l5 lab=VNB}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l6 lab=VGND}
