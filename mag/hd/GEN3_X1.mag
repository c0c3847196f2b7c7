magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1786 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 116 47 146 152
rect 202 47 232 152
rect 288 47 318 152
rect 374 47 404 152
rect 469 47 499 131
rect 555 47 585 131
rect 651 47 1051 131
rect 1516 47 1546 131
<< scpmos >>
rect 723 297 759 462
rect 815 297 851 462
rect 907 297 943 462
rect 999 297 1035 462
rect 1108 297 1144 407
rect 1200 297 1236 407
rect 1309 297 1345 407
rect 1401 297 1437 407
rect 1516 297 1546 417
rect 1602 297 1632 417
<< ndiff >>
rect 63 47 116 67
rect 146 47 202 59
rect 232 47 288 67
rect 318 47 374 59
rect 404 47 469 67
rect 499 47 555 59
rect 585 47 651 67
rect 1051 47 1104 59
rect 1449 47 1516 59
rect 1546 47 1599 67
rect 146 59 157 93
rect 191 59 202 93
rect 318 59 329 93
rect 363 59 374 93
rect 499 59 510 93
rect 544 59 555 93
rect 1051 59 1062 93
rect 1096 59 1104 93
rect 1449 59 1457 93
rect 1491 59 1516 93
rect 63 67 71 101
rect 105 67 116 101
rect 232 67 243 101
rect 277 67 288 101
rect 404 67 415 101
rect 449 67 469 101
rect 585 67 596 101
rect 630 67 651 101
rect 1546 67 1557 101
rect 1591 67 1599 101
rect 146 93 202 152
rect 318 93 374 152
rect 499 93 555 131
rect 1051 93 1104 131
rect 1449 93 1516 131
rect 63 101 116 152
rect 232 101 288 152
rect 404 101 469 131
rect 585 101 651 131
rect 1546 101 1599 131
rect 404 131 454 152
<< pdiff >>
rect 629 297 723 348
rect 759 297 815 348
rect 851 297 907 348
rect 943 297 999 348
rect 1035 297 1108 361
rect 1144 297 1200 361
rect 1236 297 1309 361
rect 1345 297 1401 361
rect 1437 297 1516 361
rect 1546 297 1602 371
rect 1632 297 1685 371
rect 629 348 637 382
rect 671 348 723 382
rect 759 348 770 382
rect 804 348 815 382
rect 851 348 862 382
rect 896 348 907 382
rect 943 348 954 382
rect 988 348 999 382
rect 1035 361 1046 395
rect 1080 361 1108 395
rect 1144 361 1155 395
rect 1189 361 1200 395
rect 1236 361 1247 395
rect 1281 361 1309 395
rect 1345 361 1356 395
rect 1390 361 1401 395
rect 1437 361 1457 395
rect 1491 361 1516 395
rect 1546 371 1557 405
rect 1591 371 1602 405
rect 1632 371 1643 405
rect 1677 371 1685 405
rect 629 382 723 416
rect 759 382 815 416
rect 851 382 907 416
rect 943 382 999 416
rect 1035 395 1108 407
rect 1144 395 1200 407
rect 1236 395 1309 407
rect 1345 395 1401 407
rect 1437 395 1516 407
rect 1546 405 1602 417
rect 1632 405 1685 417
rect 1035 407 1085 462
rect 1452 407 1516 417
rect 629 416 637 450
rect 671 416 723 450
rect 759 416 770 450
rect 804 416 815 450
rect 851 416 862 450
rect 896 416 907 450
rect 943 416 954 450
rect 988 416 999 450
rect 629 450 723 462
rect 759 450 815 462
rect 851 450 907 462
rect 943 450 999 462
<< ndiffc >>
rect 157 59 191 93
rect 329 59 363 93
rect 510 59 544 93
rect 1062 59 1096 93
rect 1457 59 1491 93
rect 71 67 105 101
rect 243 67 277 101
rect 415 67 449 101
rect 596 67 630 101
rect 1557 67 1591 101
<< pdiffc >>
rect 637 348 671 382
rect 770 348 804 382
rect 862 348 896 382
rect 954 348 988 382
rect 1046 361 1080 395
rect 1155 361 1189 395
rect 1247 361 1281 395
rect 1356 361 1390 395
rect 1457 361 1491 395
rect 1557 371 1591 405
rect 1643 371 1677 405
rect 637 416 671 450
rect 770 416 804 450
rect 862 416 896 450
rect 954 416 988 450
<< poly >>
rect 116 21 146 47
rect 202 21 232 47
rect 288 21 318 47
rect 374 21 404 47
rect 469 21 499 47
rect 555 21 585 47
rect 651 21 1051 47
rect 1516 21 1546 47
rect 469 131 499 192
rect 555 131 585 199
rect 651 131 1051 157
rect 1516 131 1546 199
rect 116 152 146 192
rect 202 152 232 199
rect 288 152 318 199
rect 374 152 404 199
rect 651 157 681 199
rect 79 192 146 199
rect 457 192 511 199
rect 79 199 404 215
rect 457 199 585 215
rect 627 199 681 215
rect 723 199 1035 215
rect 1077 199 1236 215
rect 1278 199 1437 215
rect 1479 199 1632 215
rect 79 215 89 249
rect 123 215 404 249
rect 457 215 467 249
rect 501 215 585 249
rect 627 215 637 249
rect 671 215 681 249
rect 723 215 838 249
rect 872 215 1035 249
rect 1077 215 1087 249
rect 1121 215 1236 249
rect 1278 215 1288 249
rect 1322 215 1437 249
rect 1479 215 1489 249
rect 1523 215 1632 249
rect 79 249 404 265
rect 457 249 585 265
rect 627 249 681 265
rect 723 249 1035 271
rect 1077 249 1236 271
rect 1278 249 1437 271
rect 1479 249 1632 265
rect 1516 265 1546 297
rect 1602 265 1632 297
rect 723 271 759 297
rect 815 271 851 297
rect 907 271 943 297
rect 999 271 1035 297
rect 1108 271 1144 297
rect 1200 271 1236 297
rect 1309 271 1345 297
rect 1401 271 1437 297
rect 1108 407 1144 433
rect 1200 407 1236 433
rect 1309 407 1345 433
rect 1401 407 1437 433
rect 1516 417 1546 443
rect 1602 417 1632 443
rect 723 462 759 488
rect 815 462 851 488
rect 907 462 943 488
rect 999 462 1035 488
<< polycont >>
rect 89 215 123 249
rect 467 215 501 249
rect 637 215 671 249
rect 838 215 872 249
rect 1087 215 1121 249
rect 1288 215 1322 249
rect 1489 215 1523 249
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
rect 1719 -17 1748 17
rect 141 17 207 59
rect 313 17 379 59
rect 494 17 560 59
rect 1046 17 1112 59
rect 1441 17 1507 59
rect 71 51 105 67
rect 243 51 277 67
rect 415 51 449 67
rect 596 51 630 67
rect 1557 51 1591 67
rect 141 59 157 93
rect 191 59 207 93
rect 313 59 329 93
rect 363 59 379 93
rect 494 59 510 93
rect 544 59 560 93
rect 1046 59 1062 93
rect 1096 59 1112 93
rect 1441 59 1457 93
rect 1491 59 1507 93
rect 71 101 105 127
rect 243 101 277 127
rect 415 101 449 127
rect 596 101 630 127
rect 1557 101 1591 371
rect 71 127 1523 161
rect 770 161 804 348
rect 954 161 988 348
rect 1155 161 1189 361
rect 1356 161 1390 361
rect 1489 161 1523 215
rect 89 199 123 215
rect 467 199 501 215
rect 637 199 671 215
rect 838 199 872 215
rect 1087 199 1121 215
rect 1288 199 1322 215
rect 89 249 123 265
rect 467 249 501 265
rect 637 249 671 348
rect 838 249 872 265
rect 1087 249 1121 265
rect 1288 249 1322 265
rect 1489 249 1523 265
rect 862 332 896 348
rect 1046 345 1080 361
rect 1247 345 1281 361
rect 1457 345 1491 361
rect 1643 355 1677 371
rect 637 382 671 416
rect 770 382 804 416
rect 862 382 896 416
rect 954 382 988 416
rect 1046 395 1080 527
rect 1155 395 1189 411
rect 1247 395 1281 527
rect 1356 395 1390 411
rect 1457 395 1491 527
rect 1557 405 1591 421
rect 1643 405 1677 527
rect 637 450 671 527
rect 770 450 804 466
rect 862 450 896 527
rect 954 450 988 466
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
rect 1719 527 1748 561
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
<< metal1 >>
rect 0 -48 1748 -17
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
rect 1719 -17 1748 17
rect 0 17 1748 48
rect 0 496 1748 527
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
rect 1719 527 1748 561
rect 0 561 1748 592
<< labels >>
flabel locali s 89 221 123 255 0 FreeSans 200 0 0 0 G2
port 1 nsew signal input
flabel locali s 838 221 872 255 0 FreeSans 200 0 0 0 P2
port 2 nsew signal input
flabel locali s 467 221 501 255 0 FreeSans 200 0 0 0 G1
port 3 nsew signal input
flabel locali s 1087 221 1121 255 0 FreeSans 200 0 0 0 P1
port 4 nsew signal input
flabel locali s 1288 221 1322 255 0 FreeSans 200 0 0 0 G0
port 5 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel locali s 1557 221 1591 255 0 FreeSans 200 0 0 0 X
port 10 nsew signal output
flabel locali s 71 127 105 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 1748 544
string MASKHINTS_NSDM 0 -38 1748 203
string MASKHINTS_PSDM 0 271 1748 582
string MASKHINTS_NPC 0 195 1748 269
string MASKHINTS_HVTP 0 261 687 582 1668 261 1748 582 687 498 1668 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
