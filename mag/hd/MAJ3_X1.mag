magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 92 47 292 131
rect 348 47 748 131
rect 804 47 834 131
<< scpmos >>
rect 427 297 487 437
rect 543 297 603 437
rect 804 297 834 417
rect 890 297 920 417
<< ndiff >>
rect 39 47 92 59
rect 292 47 348 67
rect 748 47 804 59
rect 834 47 887 67
rect 39 59 47 93
rect 81 59 92 93
rect 748 59 759 93
rect 793 59 804 93
rect 292 67 303 101
rect 337 67 348 101
rect 834 67 845 101
rect 879 67 887 101
rect 39 93 92 131
rect 748 93 804 131
rect 292 101 348 131
rect 834 101 887 131
<< pdiff >>
rect 326 297 427 323
rect 487 297 543 323
rect 603 297 656 323
rect 751 297 804 371
rect 834 297 890 371
rect 920 297 973 371
rect 326 323 334 357
rect 368 323 427 357
rect 487 323 498 357
rect 532 323 543 357
rect 603 323 614 357
rect 648 323 656 357
rect 326 357 427 391
rect 487 357 543 391
rect 603 357 656 391
rect 751 371 759 405
rect 793 371 804 405
rect 834 371 845 405
rect 879 371 890 405
rect 920 371 931 405
rect 965 371 973 405
rect 326 391 334 425
rect 368 391 427 425
rect 487 391 498 425
rect 532 391 543 425
rect 603 391 614 425
rect 648 391 656 425
rect 751 405 804 417
rect 834 405 890 417
rect 920 405 973 417
rect 326 425 427 437
rect 487 425 543 437
rect 603 425 656 437
<< ndiffc >>
rect 47 59 81 93
rect 759 59 793 93
rect 303 67 337 101
rect 845 67 879 101
<< pdiffc >>
rect 334 323 368 357
rect 498 323 532 357
rect 614 323 648 357
rect 759 371 793 405
rect 845 371 879 405
rect 931 371 965 405
rect 334 391 368 425
rect 498 391 532 425
rect 614 391 648 425
<< poly >>
rect 92 21 292 47
rect 348 21 748 47
rect 804 21 834 47
rect 92 131 292 157
rect 348 131 748 157
rect 804 131 834 199
rect 225 157 279 215
rect 348 157 378 199
rect 324 199 378 215
rect 420 199 474 215
rect 556 199 610 215
rect 767 199 920 215
rect 225 215 235 249
rect 269 215 279 249
rect 324 215 334 249
rect 368 215 378 249
rect 420 215 430 249
rect 464 215 474 249
rect 556 215 566 249
rect 600 215 610 249
rect 767 215 777 249
rect 811 215 920 249
rect 225 249 279 265
rect 324 249 378 265
rect 420 249 474 265
rect 556 249 610 265
rect 767 249 920 265
rect 427 265 474 271
rect 556 265 603 271
rect 804 265 834 297
rect 890 265 920 297
rect 427 271 487 297
rect 543 271 603 297
rect 804 417 834 443
rect 890 417 920 443
rect 427 437 487 463
rect 543 437 603 463
<< polycont >>
rect 235 215 269 249
rect 334 215 368 249
rect 430 215 464 249
rect 566 215 600 249
rect 777 215 811 249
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
rect 983 -17 1012 17
rect 31 17 97 59
rect 743 17 809 59
rect 303 51 337 67
rect 845 51 879 67
rect 31 59 47 93
rect 81 59 97 93
rect 743 59 759 93
rect 793 59 809 93
rect 303 101 337 127
rect 845 101 879 371
rect 303 127 811 161
rect 498 161 532 323
rect 777 161 811 215
rect 235 199 269 215
rect 334 199 368 215
rect 430 199 464 215
rect 566 199 600 215
rect 235 249 269 265
rect 334 249 368 323
rect 430 249 464 265
rect 566 249 600 265
rect 777 249 811 265
rect 614 307 648 323
rect 759 355 793 371
rect 931 355 965 371
rect 334 357 368 391
rect 498 357 532 391
rect 614 357 648 391
rect 759 405 793 527
rect 845 405 879 421
rect 931 405 965 527
rect 334 425 368 527
rect 498 425 532 441
rect 614 425 648 527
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
rect 983 527 1012 561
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
<< metal1 >>
rect 0 -48 1012 -17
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
rect 983 -17 1012 17
rect 0 17 1012 48
rect 0 496 1012 527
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
rect 983 527 1012 561
rect 0 561 1012 592
<< labels >>
flabel locali s 430 221 464 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 566 221 600 255 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 235 221 269 255 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 845 221 879 255 0 FreeSans 200 0 0 0 X
port 8 nsew signal output
flabel locali s 303 127 337 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 1012 544
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
string MASKHINTS_NPC 0 195 1012 269
string MASKHINTS_HVTP 0 261 391 582 391 473 1012 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
