v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VPB dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
T {A} -35 -5 0 0 0.2 0.2 {}
T {X} 35 -5 0 1 0.2 0.2 {}
T {VPWR} -20 -35 0 0 0.15 0.15 {hcenter=true}
T {VPB} 20 -35 0 0 0.15 0.15 {hcenter=true}
T {VGND} -20 25 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 25 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -60 0 0 0.2 0.2 {}
