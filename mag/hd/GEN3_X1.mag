magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 88 47 118 152
rect 174 47 204 152
rect 260 47 290 152
rect 346 47 376 152
rect 441 47 471 131
rect 527 47 557 131
rect 623 47 1023 131
rect 1452 47 1482 131
<< scpmos >>
rect 695 297 725 432
rect 781 297 811 432
rect 867 297 897 432
rect 953 297 983 432
rect 1062 297 1092 387
rect 1148 297 1178 387
rect 1257 297 1287 387
rect 1343 297 1373 387
rect 1452 297 1482 387
rect 1538 297 1568 387
<< ndiff >>
rect 35 47 88 67
rect 118 47 174 59
rect 204 47 260 67
rect 290 47 346 59
rect 376 47 441 67
rect 471 47 527 59
rect 557 47 623 67
rect 1023 47 1076 59
rect 1376 47 1452 59
rect 1482 47 1535 67
rect 118 59 129 93
rect 163 59 174 93
rect 290 59 301 93
rect 335 59 346 93
rect 471 59 482 93
rect 516 59 527 93
rect 1023 59 1034 93
rect 1068 59 1076 93
rect 1376 59 1384 93
rect 1418 59 1452 93
rect 35 67 43 101
rect 77 67 88 101
rect 204 67 215 101
rect 249 67 260 101
rect 376 67 387 101
rect 421 67 441 101
rect 557 67 568 101
rect 602 67 623 101
rect 1482 67 1493 101
rect 1527 67 1535 101
rect 118 93 174 152
rect 290 93 346 152
rect 471 93 527 131
rect 1023 93 1076 131
rect 1376 93 1452 131
rect 35 101 88 152
rect 204 101 260 152
rect 376 101 441 131
rect 557 101 623 131
rect 1482 101 1535 131
rect 376 131 426 152
<< pdiff >>
rect 601 297 695 318
rect 725 297 781 318
rect 811 297 867 318
rect 897 297 953 318
rect 983 297 1062 341
rect 1092 297 1148 341
rect 1178 297 1257 341
rect 1287 297 1343 341
rect 1373 297 1452 341
rect 1482 297 1538 341
rect 1568 297 1621 341
rect 601 318 609 352
rect 643 318 695 352
rect 725 318 736 352
rect 770 318 781 352
rect 811 318 822 352
rect 856 318 867 352
rect 897 318 908 352
rect 942 318 953 352
rect 983 341 994 375
rect 1028 341 1062 375
rect 1092 341 1103 375
rect 1137 341 1148 375
rect 1178 341 1189 375
rect 1223 341 1257 375
rect 1287 341 1298 375
rect 1332 341 1343 375
rect 1373 341 1384 375
rect 1418 341 1452 375
rect 1482 341 1493 375
rect 1527 341 1538 375
rect 1568 341 1579 375
rect 1613 341 1621 375
rect 601 352 695 386
rect 725 352 781 386
rect 811 352 867 386
rect 897 352 953 386
rect 983 375 1062 387
rect 1092 375 1148 387
rect 1178 375 1257 387
rect 1287 375 1343 387
rect 1373 375 1452 387
rect 1482 375 1538 387
rect 1568 375 1621 387
rect 601 386 609 420
rect 643 386 695 420
rect 725 386 736 420
rect 770 386 781 420
rect 811 386 822 420
rect 856 386 867 420
rect 897 386 908 420
rect 942 386 953 420
rect 983 387 1033 432
rect 601 420 695 432
rect 725 420 781 432
rect 811 420 867 432
rect 897 420 953 432
<< ndiffc >>
rect 129 59 163 93
rect 301 59 335 93
rect 482 59 516 93
rect 1034 59 1068 93
rect 1384 59 1418 93
rect 43 67 77 101
rect 215 67 249 101
rect 387 67 421 101
rect 568 67 602 101
rect 1493 67 1527 101
<< pdiffc >>
rect 609 318 643 352
rect 736 318 770 352
rect 822 318 856 352
rect 908 318 942 352
rect 994 341 1028 375
rect 1103 341 1137 375
rect 1189 341 1223 375
rect 1298 341 1332 375
rect 1384 341 1418 375
rect 1493 341 1527 375
rect 1579 341 1613 375
rect 609 386 643 420
rect 736 386 770 420
rect 822 386 856 420
rect 908 386 942 420
<< poly >>
rect 88 21 118 47
rect 174 21 204 47
rect 260 21 290 47
rect 346 21 376 47
rect 441 21 471 47
rect 527 21 557 47
rect 623 21 1023 47
rect 1452 21 1482 47
rect 441 131 471 192
rect 527 131 557 199
rect 623 131 1023 157
rect 1452 131 1482 199
rect 88 152 118 192
rect 174 152 204 199
rect 260 152 290 199
rect 346 152 376 199
rect 623 157 653 199
rect 51 192 118 199
rect 429 192 483 199
rect 51 199 376 215
rect 429 199 557 215
rect 599 199 653 215
rect 695 199 983 215
rect 1025 199 1178 215
rect 1220 199 1373 215
rect 1415 199 1568 215
rect 51 215 61 249
rect 95 215 376 249
rect 429 215 439 249
rect 473 215 557 249
rect 599 215 609 249
rect 643 215 653 249
rect 695 215 804 249
rect 838 215 983 249
rect 1025 215 1035 249
rect 1069 215 1178 249
rect 1220 215 1230 249
rect 1264 215 1373 249
rect 1415 215 1425 249
rect 1459 215 1568 249
rect 51 249 376 265
rect 429 249 557 265
rect 599 249 653 265
rect 695 249 983 271
rect 1025 249 1178 271
rect 1220 249 1373 271
rect 1415 249 1568 265
rect 1452 265 1482 297
rect 1538 265 1568 297
rect 695 271 725 297
rect 781 271 811 297
rect 867 271 897 297
rect 953 271 983 297
rect 1062 271 1092 297
rect 1148 271 1178 297
rect 1257 271 1287 297
rect 1343 271 1373 297
rect 1062 387 1092 413
rect 1148 387 1178 413
rect 1257 387 1287 413
rect 1343 387 1373 413
rect 1452 387 1482 413
rect 1538 387 1568 413
rect 695 432 725 458
rect 781 432 811 458
rect 867 432 897 458
rect 953 432 983 458
<< polycont >>
rect 61 215 95 249
rect 439 215 473 249
rect 609 215 643 249
rect 804 215 838 249
rect 1035 215 1069 249
rect 1230 215 1264 249
rect 1425 215 1459 249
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 113 17 179 59
rect 285 17 351 59
rect 466 17 532 59
rect 1018 17 1084 59
rect 1368 17 1434 59
rect 43 51 77 67
rect 215 51 249 67
rect 387 51 421 67
rect 568 51 602 67
rect 1493 51 1527 67
rect 113 59 129 93
rect 163 59 179 93
rect 285 59 301 93
rect 335 59 351 93
rect 466 59 482 93
rect 516 59 532 93
rect 1018 59 1034 93
rect 1068 59 1084 93
rect 1368 59 1384 93
rect 1418 59 1434 93
rect 43 101 77 127
rect 215 101 249 127
rect 387 101 421 127
rect 568 101 602 127
rect 1493 101 1527 341
rect 43 127 1459 161
rect 736 161 770 318
rect 908 161 942 318
rect 1103 161 1137 341
rect 1298 161 1332 341
rect 1425 161 1459 215
rect 61 199 95 215
rect 439 199 473 215
rect 609 199 643 215
rect 804 199 838 215
rect 1035 199 1069 215
rect 1230 199 1264 215
rect 61 249 95 265
rect 439 249 473 265
rect 609 249 643 318
rect 804 249 838 265
rect 1035 249 1069 265
rect 1230 249 1264 265
rect 1425 249 1459 265
rect 822 302 856 318
rect 994 325 1028 341
rect 1189 325 1223 341
rect 1384 325 1418 341
rect 1579 325 1613 341
rect 609 352 643 386
rect 736 352 770 386
rect 822 352 856 386
rect 908 352 942 386
rect 994 375 1028 527
rect 1103 375 1137 391
rect 1189 375 1223 527
rect 1298 375 1332 391
rect 1384 375 1418 527
rect 1493 375 1527 391
rect 1579 375 1613 527
rect 609 420 643 527
rect 736 420 770 436
rect 822 420 856 527
rect 908 420 942 436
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
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1656 561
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
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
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
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
<< metal1 >>
rect 0 -48 1656 -17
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
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 0 17 1656 48
rect 0 496 1656 527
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
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1656 561
rect 0 561 1656 592
<< labels >>
flabel locali s 61 221 95 255 0 FreeSans 200 0 0 0 G2
port 1 nsew signal input
flabel locali s 804 221 838 255 0 FreeSans 200 0 0 0 P2
port 2 nsew signal input
flabel locali s 439 221 473 255 0 FreeSans 200 0 0 0 G1
port 3 nsew signal input
flabel locali s 1035 221 1069 255 0 FreeSans 200 0 0 0 P1
port 4 nsew signal input
flabel locali s 1230 221 1264 255 0 FreeSans 200 0 0 0 G0
port 5 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel locali s 1493 221 1527 255 0 FreeSans 200 0 0 0 X
port 10 nsew signal output
flabel locali s 43 127 77 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 1656 544
string MASKHINTS_NSDM 0 -38 1656 203
string MASKHINTS_PSDM 0 271 1656 582
string MASKHINTS_NPC 0 195 1656 269
string MASKHINTS_HVTP 0 261 659 582 659 468 1656 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
