magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 159 47 189 131
<< scpmos >>
rect 87 297 117 381
<< ndiff >>
rect 77 47 159 67
rect 189 47 242 59
rect 189 59 200 93
rect 234 59 242 93
rect 77 67 85 101
rect 119 67 159 101
rect 189 93 242 131
rect 77 101 159 131
<< pdiff >>
rect 34 297 87 335
rect 117 297 199 335
rect 34 335 42 369
rect 76 335 87 369
rect 117 335 157 369
rect 191 335 199 369
rect 34 369 87 381
rect 117 369 199 381
<< ndiffc >>
rect 200 59 234 93
rect 85 67 119 101
<< pdiffc >>
rect 42 335 76 369
rect 157 335 191 369
<< poly >>
rect 159 21 189 47
rect 159 131 189 192
rect 159 192 226 215
rect 50 199 117 215
rect 50 215 60 249
rect 94 215 117 249
rect 159 215 182 249
rect 216 215 226 249
rect 50 249 117 271
rect 159 249 226 265
rect 87 271 117 297
rect 87 381 117 407
<< polycont >>
rect 60 215 94 249
rect 182 215 216 249
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 200 17 234 59
rect 85 51 119 67
rect 200 93 234 109
rect 85 101 119 199
rect 60 199 119 215
rect 157 199 216 215
rect 94 215 119 249
rect 157 215 182 249
rect 60 249 119 265
rect 157 249 216 265
rect 157 265 191 335
rect 42 319 76 335
rect 42 369 76 527
rect 157 369 191 385
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 17 276 48
rect 0 496 276 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 561 276 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel locali s 157 221 191 255 0 FreeSans 200 0 0 0 HI
port 5 nsew signal output
flabel locali s 85 221 119 255 0 FreeSans 200 0 0 0 LO
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_HVTP 153 261 276 582 0 417 153 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
