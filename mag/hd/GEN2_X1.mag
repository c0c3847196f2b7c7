magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 81 47 281 131
rect 337 47 537 131
rect 603 47 1203 131
rect 1268 47 1298 177
<< scpmos >>
rect 682 297 742 381
rect 798 297 858 381
rect 1268 297 1298 417
<< ndiff >>
rect 28 47 81 67
rect 281 47 337 59
rect 537 47 603 67
rect 1203 47 1268 59
rect 1298 47 1351 67
rect 281 59 292 93
rect 326 59 337 93
rect 1203 59 1223 93
rect 1257 59 1268 93
rect 28 67 36 101
rect 70 67 81 101
rect 537 67 548 101
rect 582 67 603 101
rect 1298 67 1309 101
rect 1343 67 1351 101
rect 281 93 337 131
rect 1203 93 1268 131
rect 28 101 81 131
rect 537 101 603 131
rect 1298 101 1351 177
rect 1218 131 1268 177
<< pdiff >>
rect 581 297 682 335
rect 742 297 798 335
rect 858 297 911 335
rect 1215 297 1268 371
rect 1298 297 1351 371
rect 581 335 589 369
rect 623 335 682 369
rect 742 335 753 369
rect 787 335 798 369
rect 858 335 869 369
rect 903 335 911 369
rect 581 369 682 381
rect 742 369 798 381
rect 858 369 911 381
rect 1215 371 1223 405
rect 1257 371 1268 405
rect 1298 371 1309 405
rect 1343 371 1351 405
rect 1215 405 1268 417
rect 1298 405 1351 417
<< ndiffc >>
rect 292 59 326 93
rect 1223 59 1257 93
rect 36 67 70 101
rect 548 67 582 101
rect 1309 67 1343 101
<< pdiffc >>
rect 589 335 623 369
rect 753 335 787 369
rect 869 335 903 369
rect 1223 371 1257 405
rect 1309 371 1343 405
<< poly >>
rect 81 21 281 47
rect 337 21 537 47
rect 603 21 1203 47
rect 1268 21 1298 47
rect 81 131 281 199
rect 337 131 537 199
rect 603 131 1203 157
rect 603 157 633 199
rect 1268 177 1298 199
rect 81 199 537 215
rect 579 199 633 215
rect 675 199 729 215
rect 811 199 865 215
rect 1231 199 1298 215
rect 81 215 224 249
rect 258 215 537 249
rect 579 215 589 249
rect 623 215 633 249
rect 675 215 685 249
rect 719 215 729 249
rect 811 215 821 249
rect 855 215 865 249
rect 1231 215 1241 249
rect 1275 215 1298 249
rect 81 249 537 265
rect 579 249 633 265
rect 675 249 729 265
rect 811 249 865 265
rect 1231 249 1298 265
rect 682 265 729 271
rect 811 265 858 271
rect 1268 265 1298 297
rect 682 271 742 297
rect 798 271 858 297
rect 682 381 742 407
rect 798 381 858 407
rect 1268 417 1298 443
<< polycont >>
rect 224 215 258 249
rect 589 215 623 249
rect 685 215 719 249
rect 821 215 855 249
rect 1241 215 1275 249
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 276 17 342 59
rect 1207 17 1273 59
rect 36 51 70 67
rect 548 51 582 67
rect 1309 51 1343 67
rect 276 59 292 93
rect 326 59 342 93
rect 1207 59 1223 93
rect 1257 59 1273 93
rect 36 101 70 127
rect 548 101 582 127
rect 1309 101 1343 371
rect 36 127 1275 161
rect 753 161 787 335
rect 1241 161 1275 215
rect 224 199 258 215
rect 589 199 623 215
rect 685 199 719 215
rect 821 199 855 215
rect 224 249 258 265
rect 589 249 623 335
rect 685 249 719 265
rect 821 249 855 265
rect 1241 249 1275 265
rect 869 319 903 335
rect 1223 355 1257 371
rect 589 369 623 527
rect 753 369 787 385
rect 869 369 903 527
rect 1223 405 1257 527
rect 1309 405 1343 421
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1380 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
<< metal1 >>
rect 0 -48 1380 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 17 1380 48
rect 0 496 1380 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1380 561
rect 0 561 1380 592
<< labels >>
flabel locali s 224 221 258 255 0 FreeSans 200 0 0 0 G1
port 1 nsew signal input
flabel locali s 685 221 719 255 0 FreeSans 200 0 0 0 P1
port 2 nsew signal input
flabel locali s 821 221 855 255 0 FreeSans 200 0 0 0 G0
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 1309 221 1343 255 0 FreeSans 200 0 0 0 X
port 8 nsew signal output
flabel locali s 36 127 70 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 1380 544
string MASKHINTS_NSDM 0 -38 1380 203
string MASKHINTS_PSDM 0 271 1380 582
string MASKHINTS_NPC 0 195 1380 269
string MASKHINTS_HVTP 0 261 646 582 646 453 1380 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
