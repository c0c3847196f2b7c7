magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 124 47 184 131
rect 240 47 340 131
rect 581 47 611 177
<< scpmos >>
rect 349 297 379 467
rect 435 297 465 467
rect 581 297 611 457
<< ndiff >>
rect 71 47 124 59
rect 184 47 240 67
rect 340 47 581 59
rect 611 47 664 67
rect 71 59 79 93
rect 113 59 124 93
rect 340 59 476 93
rect 510 59 581 93
rect 184 67 195 101
rect 229 67 240 101
rect 611 67 622 101
rect 656 67 664 101
rect 71 93 124 131
rect 340 93 581 131
rect 184 101 240 131
rect 611 101 664 177
rect 471 131 581 177
<< pdiff >>
rect 218 297 349 353
rect 379 297 435 353
rect 465 297 581 343
rect 611 297 664 343
rect 465 343 476 377
rect 510 343 581 377
rect 611 343 622 377
rect 656 343 664 377
rect 218 353 226 387
rect 260 353 349 387
rect 379 353 390 387
rect 424 353 435 387
rect 465 377 581 411
rect 611 377 664 411
rect 218 387 349 421
rect 379 387 435 421
rect 465 411 476 445
rect 510 411 581 445
rect 611 411 622 445
rect 656 411 664 445
rect 218 421 226 455
rect 260 421 349 455
rect 379 421 390 455
rect 424 421 435 455
rect 465 445 581 457
rect 611 445 664 457
rect 218 455 349 467
rect 379 455 435 467
rect 465 457 515 467
<< ndiffc >>
rect 79 59 113 93
rect 476 59 510 93
rect 195 67 229 101
rect 622 67 656 101
<< pdiffc >>
rect 476 343 510 377
rect 622 343 656 377
rect 226 353 260 387
rect 390 353 424 387
rect 476 411 510 445
rect 622 411 656 445
rect 226 421 260 455
rect 390 421 424 455
<< poly >>
rect 124 21 184 47
rect 240 21 340 47
rect 581 21 611 47
rect 124 131 184 157
rect 240 131 340 157
rect 124 157 171 199
rect 240 157 270 199
rect 581 177 611 199
rect 117 199 171 215
rect 216 199 270 215
rect 312 199 379 215
rect 435 199 502 215
rect 544 199 611 215
rect 117 215 127 249
rect 161 215 171 249
rect 216 215 226 249
rect 260 215 270 249
rect 312 215 322 249
rect 356 215 379 249
rect 435 215 458 249
rect 492 215 502 249
rect 544 215 554 249
rect 588 215 611 249
rect 117 249 171 265
rect 216 249 270 265
rect 312 249 379 271
rect 435 249 502 271
rect 544 249 611 265
rect 581 265 611 297
rect 349 271 379 297
rect 435 271 465 297
rect 581 457 611 483
rect 349 467 379 493
rect 435 467 465 493
<< polycont >>
rect 127 215 161 249
rect 226 215 260 249
rect 322 215 356 249
rect 458 215 492 249
rect 554 215 588 249
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 63 17 129 59
rect 460 17 526 59
rect 195 51 229 67
rect 622 51 656 67
rect 63 59 79 93
rect 113 59 129 93
rect 460 59 476 93
rect 510 59 526 93
rect 195 101 229 127
rect 622 101 656 343
rect 195 127 588 161
rect 390 161 424 353
rect 554 161 588 215
rect 127 199 161 215
rect 226 199 260 215
rect 322 199 356 215
rect 458 199 492 215
rect 127 249 161 265
rect 226 249 260 353
rect 322 249 356 265
rect 458 249 492 265
rect 554 249 588 265
rect 476 327 510 343
rect 476 377 510 411
rect 622 377 656 411
rect 226 387 260 421
rect 390 387 424 421
rect 476 445 510 527
rect 622 445 656 461
rect 226 455 260 527
rect 390 455 424 471
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
<< metal1 >>
rect 0 -48 736 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 17 736 48
rect 0 496 736 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 561 736 592
<< labels >>
flabel locali s 322 221 356 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 458 221 492 255 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 127 221 161 255 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 622 221 656 255 0 FreeSans 200 0 0 0 X
port 8 nsew signal output
flabel locali s 195 127 229 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 736 544
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_NPC 0 195 736 269
string MASKHINTS_HVTP 0 261 313 582 647 261 736 582 313 503 647 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
