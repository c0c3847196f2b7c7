magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 130 582
<< pwell >>
rect 29 -17 63 17
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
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
<< properties >>
string FIXED_BBOX 0 0 92 544
string MASKHINTS_HVTP 0 261 92 582
string LEFclass CORE SPACER
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
