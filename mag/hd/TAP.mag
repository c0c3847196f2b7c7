magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 130 582
<< pwell >>
rect 29 -17 63 17
<< psubdiff >>
rect 27 63 65 87
rect 27 87 29 121
rect 63 87 65 121
rect 27 121 65 145
<< nsubdiff >>
rect 27 331 65 355
rect 27 355 29 389
rect 63 355 65 389
rect 27 389 65 423
rect 27 423 29 457
rect 63 423 65 457
rect 27 457 65 481
<< psubdiffcont >>
rect 29 87 63 121
<< nsubdiffcont >>
rect 29 355 63 389
rect 29 423 63 457
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
rect 29 17 63 87
rect 29 121 63 137
rect 29 339 63 355
rect 29 389 63 423
rect 29 457 63 527
rect 0 527 29 561
rect 63 527 92 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
<< metal1 >>
rect 0 -48 92 -17
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 17 92 48
rect 0 496 92 527
rect 0 527 29 561
rect 63 527 92 561
rect 0 561 92 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 544
string MASKHINTS_PSDM 0 38 92 170
string MASKHINTS_NSDM 0 306 92 506
string MASKHINTS_HVTP 0 261 92 582
string LEFclass CORE WELLTAP
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
