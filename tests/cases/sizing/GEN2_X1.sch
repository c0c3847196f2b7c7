v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -270 320 -220 {lab=cmp}
C {devices/ipin.sym} 160 -520 0 0 {name=p1 lab=G1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPP1
W=1.0
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MNG1
W=0.84
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l5 lab=cmp}
