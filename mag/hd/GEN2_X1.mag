magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 88 47 124 147
rect 180 47 216 147
rect 282 47 442 131
rect 623 47 653 131
<< scpmos >>
rect 391 297 421 467
rect 477 297 507 467
rect 623 297 653 397
rect 709 297 739 397
<< ndiff >>
rect 35 47 88 67
rect 124 47 180 59
rect 216 47 282 67
rect 442 47 623 59
rect 653 47 706 67
rect 124 59 135 93
rect 169 59 180 93
rect 442 59 518 93
rect 552 59 623 93
rect 35 67 43 101
rect 77 67 88 101
rect 216 67 227 101
rect 261 67 282 101
rect 653 67 664 101
rect 698 67 706 101
rect 124 93 180 147
rect 442 93 623 131
rect 35 101 88 147
rect 216 101 282 131
rect 653 101 706 131
rect 216 131 266 147
<< pdiff >>
rect 260 297 391 353
rect 421 297 477 353
rect 507 297 623 351
rect 653 297 709 351
rect 739 297 792 351
rect 507 351 518 385
rect 552 351 623 385
rect 653 351 664 385
rect 698 351 709 385
rect 739 351 750 385
rect 784 351 792 385
rect 260 353 268 387
rect 302 353 391 387
rect 421 353 432 387
rect 466 353 477 387
rect 507 385 623 397
rect 653 385 709 397
rect 739 385 792 397
rect 260 387 391 421
rect 421 387 477 421
rect 507 397 557 467
rect 260 421 268 455
rect 302 421 391 455
rect 421 421 432 455
rect 466 421 477 455
rect 260 455 391 467
rect 421 455 477 467
<< ndiffc >>
rect 135 59 169 93
rect 518 59 552 93
rect 43 67 77 101
rect 227 67 261 101
rect 664 67 698 101
<< pdiffc >>
rect 518 351 552 385
rect 664 351 698 385
rect 750 351 784 385
rect 268 353 302 387
rect 432 353 466 387
rect 268 421 302 455
rect 432 421 466 455
<< poly >>
rect 88 21 124 47
rect 180 21 216 47
rect 282 21 442 47
rect 623 21 653 47
rect 282 131 442 157
rect 623 131 653 199
rect 88 147 124 192
rect 180 147 216 199
rect 282 157 312 199
rect 57 192 124 199
rect 57 199 216 215
rect 258 199 312 215
rect 354 199 421 215
rect 477 199 544 215
rect 586 199 739 215
rect 57 215 67 249
rect 101 215 216 249
rect 258 215 268 249
rect 302 215 312 249
rect 354 215 364 249
rect 398 215 421 249
rect 477 215 500 249
rect 534 215 544 249
rect 586 215 596 249
rect 630 215 739 249
rect 57 249 216 265
rect 258 249 312 265
rect 354 249 421 271
rect 477 249 544 271
rect 586 249 739 265
rect 623 265 653 297
rect 709 265 739 297
rect 391 271 421 297
rect 477 271 507 297
rect 623 397 653 423
rect 709 397 739 423
rect 391 467 421 493
rect 477 467 507 493
<< polycont >>
rect 67 215 101 249
rect 268 215 302 249
rect 364 215 398 249
rect 500 215 534 249
rect 596 215 630 249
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
rect 799 -17 828 17
rect 119 17 185 59
rect 502 17 568 59
rect 43 51 77 67
rect 227 51 261 67
rect 664 51 698 67
rect 119 59 135 93
rect 169 59 185 93
rect 502 59 518 93
rect 552 59 568 93
rect 43 101 77 127
rect 227 101 261 127
rect 664 101 698 351
rect 43 127 630 161
rect 432 161 466 353
rect 596 161 630 215
rect 67 199 101 215
rect 268 199 302 215
rect 364 199 398 215
rect 500 199 534 215
rect 67 249 101 265
rect 268 249 302 353
rect 364 249 398 265
rect 500 249 534 265
rect 596 249 630 265
rect 518 335 552 351
rect 750 335 784 351
rect 518 385 552 527
rect 664 385 698 401
rect 750 385 784 527
rect 268 387 302 421
rect 432 387 466 421
rect 268 455 302 527
rect 432 455 466 471
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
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
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
<< metal1 >>
rect 0 -48 828 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 17 828 48
rect 0 496 828 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 0 561 828 592
<< labels >>
flabel locali s 67 221 101 255 0 FreeSans 200 0 0 0 G1
port 1 nsew signal input
flabel locali s 364 221 398 255 0 FreeSans 200 0 0 0 P1
port 2 nsew signal input
flabel locali s 500 221 534 255 0 FreeSans 200 0 0 0 G0
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 664 221 698 255 0 FreeSans 200 0 0 0 X
port 8 nsew signal output
flabel locali s 43 127 77 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 828 544
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
string MASKHINTS_NPC 0 195 828 269
string MASKHINTS_HVTP 0 261 355 582 355 503 828 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
