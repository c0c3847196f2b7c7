magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 115 47 415 131
rect 688 47 718 131
<< scpmos >>
rect 224 297 254 437
rect 310 297 340 437
rect 456 297 486 437
rect 542 297 572 437
rect 688 297 718 417
rect 774 297 804 417
<< ndiff >>
rect 62 47 115 67
rect 415 47 468 59
rect 575 47 688 59
rect 718 47 771 67
rect 415 59 426 93
rect 460 59 468 93
rect 575 59 583 93
rect 617 59 688 93
rect 62 67 70 101
rect 104 67 115 101
rect 718 67 729 101
rect 763 67 771 101
rect 415 93 468 131
rect 575 93 688 131
rect 62 101 115 131
rect 718 101 771 131
<< pdiff >>
rect 93 297 224 323
rect 254 297 310 323
rect 340 297 456 323
rect 486 297 542 323
rect 572 297 688 371
rect 718 297 774 371
rect 804 297 857 371
rect 93 323 101 357
rect 135 323 224 357
rect 254 323 265 357
rect 299 323 310 357
rect 340 323 351 357
rect 385 323 456 357
rect 486 323 497 357
rect 531 323 542 357
rect 93 357 224 391
rect 254 357 310 391
rect 340 357 456 391
rect 486 357 542 391
rect 572 371 583 405
rect 617 371 688 405
rect 718 371 729 405
rect 763 371 774 405
rect 804 371 815 405
rect 849 371 857 405
rect 93 391 101 425
rect 135 391 224 425
rect 254 391 265 425
rect 299 391 310 425
rect 340 391 351 425
rect 385 391 456 425
rect 486 391 497 425
rect 531 391 542 425
rect 572 405 688 417
rect 718 405 774 417
rect 804 405 857 417
rect 572 417 622 437
rect 93 425 224 437
rect 254 425 310 437
rect 340 425 456 437
rect 486 425 542 437
<< ndiffc >>
rect 426 59 460 93
rect 583 59 617 93
rect 70 67 104 101
rect 729 67 763 101
<< pdiffc >>
rect 101 323 135 357
rect 265 323 299 357
rect 351 323 385 357
rect 497 323 531 357
rect 583 371 617 405
rect 729 371 763 405
rect 815 371 849 405
rect 101 391 135 425
rect 265 391 299 425
rect 351 391 385 425
rect 497 391 531 425
<< poly >>
rect 115 21 415 47
rect 688 21 718 47
rect 115 131 415 157
rect 688 131 718 199
rect 115 157 145 199
rect 91 199 145 215
rect 187 199 254 215
rect 310 199 377 215
rect 419 199 486 215
rect 542 199 609 215
rect 651 199 804 215
rect 91 215 101 249
rect 135 215 145 249
rect 187 215 197 249
rect 231 215 254 249
rect 310 215 333 249
rect 367 215 377 249
rect 419 215 429 249
rect 463 215 486 249
rect 542 215 565 249
rect 599 215 609 249
rect 651 215 661 249
rect 695 215 804 249
rect 91 249 145 265
rect 187 249 254 271
rect 310 249 377 271
rect 419 249 486 271
rect 542 249 609 271
rect 651 249 804 265
rect 688 265 718 297
rect 774 265 804 297
rect 224 271 254 297
rect 310 271 340 297
rect 456 271 486 297
rect 542 271 572 297
rect 688 417 718 443
rect 774 417 804 443
rect 224 437 254 463
rect 310 437 340 463
rect 456 437 486 463
rect 542 437 572 463
<< polycont >>
rect 101 215 135 249
rect 197 215 231 249
rect 333 215 367 249
rect 429 215 463 249
rect 565 215 599 249
rect 661 215 695 249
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
rect 410 17 476 59
rect 567 17 633 59
rect 70 51 104 67
rect 729 51 763 67
rect 410 59 426 93
rect 460 59 476 93
rect 567 59 583 93
rect 617 59 633 93
rect 70 101 104 127
rect 729 101 763 371
rect 70 127 695 161
rect 265 161 299 323
rect 497 161 531 323
rect 661 161 695 215
rect 101 199 135 215
rect 197 199 231 215
rect 333 199 367 215
rect 429 199 463 215
rect 565 199 599 215
rect 101 249 135 323
rect 197 249 231 265
rect 333 249 367 265
rect 429 249 463 265
rect 565 249 599 265
rect 661 249 695 265
rect 351 307 385 323
rect 583 355 617 371
rect 815 355 849 371
rect 101 357 135 391
rect 265 357 299 391
rect 351 357 385 391
rect 497 357 531 391
rect 583 405 617 527
rect 729 405 763 421
rect 815 405 849 527
rect 101 425 135 527
rect 265 425 299 441
rect 351 425 385 527
rect 497 425 531 441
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
flabel locali s 197 221 231 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 333 221 367 255 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 429 221 463 255 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel locali s 565 221 599 255 0 FreeSans 200 0 0 0 D
port 4 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 729 221 763 255 0 FreeSans 200 0 0 0 X
port 9 nsew signal output
flabel locali s 70 127 104 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 920 544
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_NPC 0 195 920 269
string MASKHINTS_HVTP 0 261 188 582 840 261 920 582 188 473 840 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
