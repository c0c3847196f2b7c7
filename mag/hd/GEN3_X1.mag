magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1878 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 115 47 145 152
rect 201 47 231 152
rect 287 47 317 152
rect 373 47 403 152
rect 468 47 498 131
rect 554 47 584 131
rect 650 47 1050 131
rect 1609 47 1639 131
<< scpmos >>
rect 722 297 752 441
rect 808 297 838 441
rect 894 297 924 441
rect 980 297 1010 441
rect 1066 297 1096 441
rect 1161 297 1191 417
rect 1247 297 1277 417
rect 1333 297 1363 417
rect 1419 297 1449 417
rect 1609 297 1639 387
rect 1695 297 1725 387
<< ndiff >>
rect 62 47 115 67
rect 145 47 201 59
rect 231 47 287 67
rect 317 47 373 59
rect 403 47 468 67
rect 498 47 554 59
rect 584 47 650 67
rect 1050 47 1103 59
rect 1556 47 1609 59
rect 1639 47 1692 67
rect 145 59 156 93
rect 190 59 201 93
rect 317 59 328 93
rect 362 59 373 93
rect 498 59 509 93
rect 543 59 554 93
rect 1050 59 1061 93
rect 1095 59 1103 93
rect 1556 59 1564 93
rect 1598 59 1609 93
rect 62 67 70 101
rect 104 67 115 101
rect 231 67 242 101
rect 276 67 287 101
rect 403 67 414 101
rect 448 67 468 101
rect 584 67 595 101
rect 629 67 650 101
rect 1639 67 1650 101
rect 1684 67 1692 101
rect 145 93 201 152
rect 317 93 373 152
rect 498 93 554 131
rect 1050 93 1103 131
rect 1556 93 1609 131
rect 62 101 115 152
rect 231 101 287 152
rect 403 101 468 131
rect 584 101 650 131
rect 1639 101 1692 131
rect 403 131 453 152
<< pdiff >>
rect 628 297 722 327
rect 752 297 808 327
rect 838 297 894 327
rect 924 297 980 327
rect 1010 297 1066 327
rect 1096 297 1161 371
rect 1191 297 1247 371
rect 1277 297 1333 371
rect 1363 297 1419 371
rect 1449 297 1502 371
rect 1556 297 1609 341
rect 1639 297 1695 341
rect 1725 297 1778 341
rect 628 327 636 361
rect 670 327 722 361
rect 752 327 763 361
rect 797 327 808 361
rect 838 327 849 361
rect 883 327 894 361
rect 924 327 935 361
rect 969 327 980 361
rect 1010 327 1021 361
rect 1055 327 1066 361
rect 1556 341 1564 375
rect 1598 341 1609 375
rect 1639 341 1650 375
rect 1684 341 1695 375
rect 1725 341 1736 375
rect 1770 341 1778 375
rect 628 361 722 395
rect 752 361 808 395
rect 838 361 894 395
rect 924 361 980 395
rect 1010 361 1066 395
rect 1096 371 1107 405
rect 1141 371 1161 405
rect 1191 371 1202 405
rect 1236 371 1247 405
rect 1277 371 1288 405
rect 1322 371 1333 405
rect 1363 371 1374 405
rect 1408 371 1419 405
rect 1449 371 1460 405
rect 1494 371 1502 405
rect 1556 375 1609 387
rect 1639 375 1695 387
rect 1725 375 1778 387
rect 628 395 636 429
rect 670 395 722 429
rect 752 395 763 429
rect 797 395 808 429
rect 838 395 849 429
rect 883 395 894 429
rect 924 395 935 429
rect 969 395 980 429
rect 1010 395 1021 429
rect 1055 395 1066 429
rect 1096 405 1161 417
rect 1191 405 1247 417
rect 1277 405 1333 417
rect 1363 405 1419 417
rect 1449 405 1502 417
rect 1096 417 1146 441
rect 628 429 722 441
rect 752 429 808 441
rect 838 429 894 441
rect 924 429 980 441
rect 1010 429 1066 441
<< ndiffc >>
rect 156 59 190 93
rect 328 59 362 93
rect 509 59 543 93
rect 1061 59 1095 93
rect 1564 59 1598 93
rect 70 67 104 101
rect 242 67 276 101
rect 414 67 448 101
rect 595 67 629 101
rect 1650 67 1684 101
<< pdiffc >>
rect 636 327 670 361
rect 763 327 797 361
rect 849 327 883 361
rect 935 327 969 361
rect 1021 327 1055 361
rect 1564 341 1598 375
rect 1650 341 1684 375
rect 1736 341 1770 375
rect 1107 371 1141 405
rect 1202 371 1236 405
rect 1288 371 1322 405
rect 1374 371 1408 405
rect 1460 371 1494 405
rect 636 395 670 429
rect 763 395 797 429
rect 849 395 883 429
rect 935 395 969 429
rect 1021 395 1055 429
<< poly >>
rect 115 21 145 47
rect 201 21 231 47
rect 287 21 317 47
rect 373 21 403 47
rect 468 21 498 47
rect 554 21 584 47
rect 650 21 1050 47
rect 1609 21 1639 47
rect 468 131 498 192
rect 554 131 584 199
rect 650 131 1050 157
rect 1609 131 1639 199
rect 115 152 145 192
rect 201 152 231 199
rect 287 152 317 199
rect 373 152 403 199
rect 650 157 680 199
rect 78 192 145 199
rect 456 192 510 199
rect 78 199 403 215
rect 456 199 584 215
rect 626 199 680 215
rect 722 199 1096 215
rect 1161 199 1277 215
rect 1333 199 1449 215
rect 1572 199 1725 215
rect 78 215 88 249
rect 122 215 403 249
rect 456 215 466 249
rect 500 215 584 249
rect 626 215 636 249
rect 670 215 680 249
rect 722 215 831 249
rect 865 215 1096 249
rect 1161 215 1184 249
rect 1218 215 1277 249
rect 1333 215 1356 249
rect 1390 215 1449 249
rect 1572 215 1582 249
rect 1616 215 1725 249
rect 78 249 403 265
rect 456 249 584 265
rect 626 249 680 265
rect 722 249 1096 265
rect 1161 249 1277 265
rect 1333 249 1449 265
rect 1572 249 1725 265
rect 722 265 752 297
rect 808 265 875 271
rect 894 265 924 297
rect 980 265 1010 297
rect 1066 265 1096 297
rect 1161 265 1228 271
rect 1247 265 1277 297
rect 1333 265 1400 271
rect 1419 265 1449 297
rect 1609 265 1639 297
rect 1695 265 1725 297
rect 808 271 838 297
rect 1161 271 1191 297
rect 1333 271 1363 297
rect 1609 387 1639 413
rect 1695 387 1725 413
rect 1161 417 1191 443
rect 1247 417 1277 443
rect 1333 417 1363 443
rect 1419 417 1449 443
rect 722 441 752 467
rect 808 441 838 467
rect 894 441 924 467
rect 980 441 1010 467
rect 1066 441 1096 467
<< polycont >>
rect 88 215 122 249
rect 466 215 500 249
rect 636 215 670 249
rect 831 215 865 249
rect 1184 215 1218 249
rect 1356 215 1390 249
rect 1582 215 1616 249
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
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1840 17
rect 140 17 206 59
rect 312 17 378 59
rect 493 17 559 59
rect 1045 17 1111 59
rect 1548 17 1614 59
rect 70 51 104 67
rect 242 51 276 67
rect 414 51 448 67
rect 595 51 629 67
rect 1650 51 1684 67
rect 140 59 156 93
rect 190 59 206 93
rect 312 59 328 93
rect 362 59 378 93
rect 493 59 509 93
rect 543 59 559 93
rect 1045 59 1061 93
rect 1095 59 1111 93
rect 1548 59 1564 93
rect 1598 59 1614 93
rect 70 101 104 127
rect 242 101 276 127
rect 414 101 448 127
rect 595 101 629 127
rect 1650 101 1684 341
rect 70 127 1616 161
rect 763 161 797 327
rect 935 161 969 327
rect 1107 161 1141 371
rect 1288 161 1322 371
rect 1460 161 1494 371
rect 1582 161 1616 215
rect 88 199 122 215
rect 466 199 500 215
rect 636 199 670 215
rect 831 199 865 215
rect 1184 199 1218 215
rect 1356 199 1390 215
rect 88 249 122 265
rect 466 249 500 265
rect 636 249 670 327
rect 831 249 865 265
rect 1184 249 1218 265
rect 1356 249 1390 265
rect 1582 249 1616 265
rect 849 311 883 327
rect 1021 311 1055 327
rect 1564 325 1598 341
rect 1736 325 1770 341
rect 1202 355 1236 371
rect 1374 355 1408 371
rect 636 361 670 395
rect 763 361 797 395
rect 849 361 883 395
rect 935 361 969 395
rect 1021 361 1055 395
rect 1564 375 1598 527
rect 1650 375 1684 391
rect 1736 375 1770 527
rect 1107 405 1141 421
rect 1202 405 1236 527
rect 1288 405 1322 421
rect 1374 405 1408 527
rect 1460 405 1494 421
rect 636 429 670 527
rect 763 429 797 445
rect 849 429 883 527
rect 935 429 969 445
rect 1021 429 1055 527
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
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1840 561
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
rect 1685 -17 1719 17
rect 1777 -17 1811 17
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
rect 1685 527 1719 561
rect 1777 527 1811 561
<< metal1 >>
rect 0 -48 1840 -17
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
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1840 17
rect 0 17 1840 48
rect 0 496 1840 527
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
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1840 561
rect 0 561 1840 592
<< labels >>
flabel locali s 88 221 122 255 0 FreeSans 200 0 0 0 G2
port 1 nsew signal input
flabel locali s 831 221 865 255 0 FreeSans 200 0 0 0 P2
port 2 nsew signal input
flabel locali s 466 221 500 255 0 FreeSans 200 0 0 0 G1
port 3 nsew signal input
flabel locali s 1184 221 1218 255 0 FreeSans 200 0 0 0 P1
port 4 nsew signal input
flabel locali s 1356 221 1390 255 0 FreeSans 200 0 0 0 G0
port 5 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel locali s 1650 221 1684 255 0 FreeSans 200 0 0 0 X
port 10 nsew signal output
flabel locali s 70 127 104 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 1840 544
string MASKHINTS_NSDM 0 -38 1840 203
string MASKHINTS_PSDM 0 271 1840 582
string MASKHINTS_NPC 0 195 1840 269
string MASKHINTS_HVTP 0 261 686 582 1761 261 1840 582 686 477 1761 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
