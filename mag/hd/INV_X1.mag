magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 80 47 110 157
<< scpmos >>
rect 80 297 110 457
rect 166 297 196 457
<< ndiff >>
rect 27 47 80 59
rect 110 47 163 67
rect 27 59 35 93
rect 69 59 80 93
rect 110 67 121 101
rect 155 67 163 101
rect 27 93 80 157
rect 110 101 163 157
<< pdiff >>
rect 27 297 80 343
rect 110 297 166 343
rect 196 297 249 343
rect 27 343 35 377
rect 69 343 80 377
rect 110 343 121 377
rect 155 343 166 377
rect 196 343 207 377
rect 241 343 249 377
rect 27 377 80 411
rect 110 377 166 411
rect 196 377 249 411
rect 27 411 35 445
rect 69 411 80 445
rect 110 411 121 445
rect 155 411 166 445
rect 196 411 207 445
rect 241 411 249 445
rect 27 445 80 457
rect 110 445 166 457
rect 196 445 249 457
<< ndiffc >>
rect 35 59 69 93
rect 121 67 155 101
<< pdiffc >>
rect 35 343 69 377
rect 121 343 155 377
rect 207 343 241 377
rect 35 411 69 445
rect 121 411 155 445
rect 207 411 241 445
<< poly >>
rect 80 21 110 47
rect 80 157 110 199
rect 43 199 196 215
rect 43 215 53 249
rect 87 215 196 249
rect 43 249 196 265
rect 80 265 110 297
rect 166 265 196 297
rect 80 457 110 483
rect 166 457 196 483
<< polycont >>
rect 53 215 87 249
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 35 17 69 59
rect 121 51 155 67
rect 35 93 69 109
rect 121 101 155 343
rect 53 199 87 215
rect 53 249 87 265
rect 35 327 69 343
rect 207 327 241 343
rect 35 377 69 411
rect 121 377 155 411
rect 207 377 241 411
rect 35 445 69 527
rect 121 445 155 461
rect 207 445 241 527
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
flabel locali s 53 221 87 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_NPC 0 195 276 269
string MASKHINTS_HVTP 0 493 276 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
