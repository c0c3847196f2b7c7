# devices are type, drain, gate, source, bulk
[INV_X1]
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
[INV_X1.devices]
MN = ["nfet", "Y", "A", "VGND", "VNB"]
MP = ["pfet", "Y", "A", "VPWR", "VPB"]

[BUF_X2]
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
[BUF_X2.devices]
MNA = ["nfet", "an", "A", "VGND", "VNB"]
MPA = ["pfet", "an", "A", "VPWR", "VPB"]
MNO = ["nfet", "X", "an", "VGND", "VNB"]
MPO = ["pfet", "X", "an", "VPWR", "VPB"]

[MAJ3_X1]
ports = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]
[MAJ3_X1.devices]
MPA = ["pfet", "cmp", "A", "VPWR", "VPB"]
MPB = ["pfet", "cmp", "B", "VPWR", "VPB"]
MNC = ["nfet", "cmp", "C", "VGND", "VNB"]
MND = ["nfet", "cmp", "VPWR", "VGND", "VNB"]
MNO = ["nfet", "X", "cmp", "VGND", "VNB"]
MPO = ["pfet", "X", "cmp", "VPWR", "VPB"]

[GEN2_X1]
ports = ["G1", "P1", "G0", "VGND", "VNB", "VPB", "VPWR", "X"]
[GEN2_X1.devices]
MPP1 = ["pfet", "cmp", "P1", "VPWR", "VPB"]
MPG0 = ["pfet", "cmp", "G0", "VPWR", "VPB"]
MNG1 = ["nfet", "cmp", "G1", "VGND", "VNB"]
MND = ["nfet", "cmp", "VPWR", "VGND", "VNB"]
MNO = ["nfet", "X", "cmp", "VGND", "VNB"]
MPO = ["pfet", "X", "cmp", "VPWR", "VPB"]

[GEN3_X1]
ports = ["G2", "P2", "G1", "P1", "G0", "VGND", "VNB", "VPB", "VPWR", "X"]
[GEN3_X1.devices]
MPP2 = ["pfet", "cmp", "P2", "VPWR", "VPB"]
MPP1 = ["pfet", "cmp", "P1", "VPWR", "VPB"]
MPG0 = ["pfet", "cmp", "G0", "VPWR", "VPB"]
MNG2 = ["nfet", "cmp", "G2", "VGND", "VNB"]
MNG1 = ["nfet", "cmp", "G1", "VGND", "VNB"]
MND = ["nfet", "cmp", "VPWR", "VGND", "VNB"]
MNO = ["nfet", "X", "cmp", "VGND", "VNB"]
MPO = ["pfet", "X", "cmp", "VPWR", "VPB"]

[AND4_X1]
ports = ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X"]
[AND4_X1.devices]
MPA = ["pfet", "cmp", "A", "VPWR", "VPB"]
MPB = ["pfet", "cmp", "B", "VPWR", "VPB"]
MPC = ["pfet", "cmp", "C", "VPWR", "VPB"]
MPD = ["pfet", "cmp", "D", "VPWR", "VPB"]
MND = ["nfet", "cmp", "VPWR", "VGND", "VNB"]
MNO = ["nfet", "X", "cmp", "VGND", "VNB"]
MPO = ["pfet", "X", "cmp", "VPWR", "VPB"]

[TIE]
ports = ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]
[TIE.devices]
MP = ["pfet", "HI", "LO", "VPWR", "VPB"]
MN = ["nfet", "LO", "HI", "VGND", "VNB"]

[TAP]
ports = ["VGND", "VNB", "VPB", "VPWR"]
devices = {}

[FILL]
ports = ["VGND", "VNB", "VPB", "VPWR"]
devices = {}
