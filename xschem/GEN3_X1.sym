v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 0 60 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=G2 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=P2 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=G1 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=P1 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=G0 dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
T {G2} -35 -45 0 0 0.2 0.2 {}
T {P2} -35 -25 0 0 0.2 0.2 {}
T {G1} -35 -5 0 0 0.2 0.2 {}
T {P1} -35 15 0 0 0.2 0.2 {}
T {G0} -35 35 0 0 0.2 0.2 {}
T {X} 35 -5 0 1 0.2 0.2 {}
T {VPWR} -20 -55 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -55 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 45 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 45 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -80 0 0 0.2 0.2 {}
