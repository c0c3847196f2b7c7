magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 110 47 170 147
rect 226 47 286 147
rect 352 47 552 131
rect 693 47 723 131
<< scpmos >>
rect 461 297 491 437
rect 547 297 577 437
rect 693 297 723 397
rect 779 297 809 397
<< ndiff >>
rect 57 47 110 67
rect 170 47 226 59
rect 286 47 352 67
rect 552 47 693 59
rect 723 47 776 67
rect 170 59 181 93
rect 215 59 226 93
rect 552 59 588 93
rect 622 59 693 93
rect 57 67 65 101
rect 99 67 110 101
rect 286 67 297 101
rect 331 67 352 101
rect 723 67 734 101
rect 768 67 776 101
rect 170 93 226 147
rect 552 93 693 131
rect 57 101 110 147
rect 286 101 352 131
rect 723 101 776 131
rect 286 131 336 147
<< pdiff >>
rect 330 297 461 323
rect 491 297 547 323
rect 577 297 693 351
rect 723 297 779 351
rect 809 297 862 351
rect 330 323 338 357
rect 372 323 461 357
rect 491 323 502 357
rect 536 323 547 357
rect 577 351 588 385
rect 622 351 693 385
rect 723 351 734 385
rect 768 351 779 385
rect 809 351 820 385
rect 854 351 862 385
rect 330 357 461 391
rect 491 357 547 391
rect 577 385 693 397
rect 723 385 779 397
rect 809 385 862 397
rect 330 391 338 425
rect 372 391 461 425
rect 491 391 502 425
rect 536 391 547 425
rect 577 397 627 437
rect 330 425 461 437
rect 491 425 547 437
<< ndiffc >>
rect 181 59 215 93
rect 588 59 622 93
rect 65 67 99 101
rect 297 67 331 101
rect 734 67 768 101
<< pdiffc >>
rect 338 323 372 357
rect 502 323 536 357
rect 588 351 622 385
rect 734 351 768 385
rect 820 351 854 385
rect 338 391 372 425
rect 502 391 536 425
<< poly >>
rect 110 21 170 47
rect 226 21 286 47
rect 352 21 552 47
rect 693 21 723 47
rect 352 131 552 157
rect 693 131 723 199
rect 110 147 170 192
rect 226 147 286 199
rect 352 157 382 199
rect 103 192 170 199
rect 103 199 286 215
rect 328 199 382 215
rect 424 199 491 215
rect 547 199 614 215
rect 656 199 809 215
rect 103 215 113 249
rect 147 215 286 249
rect 328 215 338 249
rect 372 215 382 249
rect 424 215 434 249
rect 468 215 491 249
rect 547 215 570 249
rect 604 215 614 249
rect 656 215 666 249
rect 700 215 809 249
rect 103 249 286 265
rect 328 249 382 265
rect 424 249 491 271
rect 547 249 614 271
rect 656 249 809 265
rect 693 265 723 297
rect 779 265 809 297
rect 461 271 491 297
rect 547 271 577 297
rect 693 397 723 423
rect 779 397 809 423
rect 461 437 491 463
rect 547 437 577 463
<< polycont >>
rect 113 215 147 249
rect 338 215 372 249
rect 434 215 468 249
rect 570 215 604 249
rect 666 215 700 249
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
rect 891 -17 920 17
rect 165 17 231 59
rect 572 17 638 59
rect 65 51 99 67
rect 297 51 331 67
rect 734 51 768 67
rect 165 59 181 93
rect 215 59 231 93
rect 572 59 588 93
rect 622 59 638 93
rect 65 101 99 127
rect 297 101 331 127
rect 734 101 768 351
rect 65 127 700 161
rect 502 161 536 323
rect 666 161 700 215
rect 113 199 147 215
rect 338 199 372 215
rect 434 199 468 215
rect 570 199 604 215
rect 113 249 147 265
rect 338 249 372 323
rect 434 249 468 265
rect 570 249 604 265
rect 666 249 700 265
rect 588 335 622 351
rect 820 335 854 351
rect 338 357 372 391
rect 502 357 536 391
rect 588 385 622 527
rect 734 385 768 401
rect 820 385 854 527
rect 338 425 372 527
rect 502 425 536 441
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
rect 891 527 920 561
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
<< metal1 >>
rect 0 -48 920 -17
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
rect 891 -17 920 17
rect 0 17 920 48
rect 0 496 920 527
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
rect 891 527 920 561
rect 0 561 920 592
<< labels >>
flabel locali s 113 221 147 255 0 FreeSans 200 0 0 0 G1
port 1 nsew signal input
flabel locali s 434 221 468 255 0 FreeSans 200 0 0 0 P1
port 2 nsew signal input
flabel locali s 570 221 604 255 0 FreeSans 200 0 0 0 G0
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 734 221 768 255 0 FreeSans 200 0 0 0 X
port 8 nsew signal output
flabel locali s 65 127 99 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 920 544
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_NPC 0 195 920 269
string MASKHINTS_HVTP 0 261 425 582 425 473 920 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
