magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 112 47 412 131
rect 685 47 715 131
<< scpmos >>
rect 221 297 251 437
rect 307 297 337 437
rect 453 297 483 437
rect 539 297 569 437
rect 685 297 715 457
<< ndiff >>
rect 59 47 112 67
rect 412 47 465 59
rect 581 47 685 59
rect 715 47 768 67
rect 412 59 423 93
rect 457 59 465 93
rect 581 59 589 93
rect 623 59 685 93
rect 59 67 67 101
rect 101 67 112 101
rect 715 67 726 101
rect 760 67 768 101
rect 412 93 465 131
rect 581 93 685 131
rect 59 101 112 131
rect 715 101 768 131
<< pdiff >>
rect 90 297 221 323
rect 251 297 307 323
rect 337 297 453 323
rect 483 297 539 323
rect 569 297 685 323
rect 715 297 768 343
rect 90 323 98 357
rect 132 323 221 357
rect 251 323 262 357
rect 296 323 307 357
rect 337 323 348 357
rect 382 323 453 357
rect 483 323 494 357
rect 528 323 539 357
rect 569 323 589 357
rect 623 323 685 357
rect 715 343 726 377
rect 760 343 768 377
rect 90 357 221 391
rect 251 357 307 391
rect 337 357 453 391
rect 483 357 539 391
rect 569 357 685 391
rect 715 377 768 411
rect 90 391 98 425
rect 132 391 221 425
rect 251 391 262 425
rect 296 391 307 425
rect 337 391 348 425
rect 382 391 453 425
rect 483 391 494 425
rect 528 391 539 425
rect 569 391 589 425
rect 623 391 685 425
rect 715 411 726 445
rect 760 411 768 445
rect 90 425 221 437
rect 251 425 307 437
rect 337 425 453 437
rect 483 425 539 437
rect 569 425 685 437
rect 584 437 685 457
rect 715 445 768 457
<< ndiffc >>
rect 423 59 457 93
rect 589 59 623 93
rect 67 67 101 101
rect 726 67 760 101
<< pdiffc >>
rect 98 323 132 357
rect 262 323 296 357
rect 348 323 382 357
rect 494 323 528 357
rect 589 323 623 357
rect 726 343 760 377
rect 98 391 132 425
rect 262 391 296 425
rect 348 391 382 425
rect 494 391 528 425
rect 589 391 623 425
rect 726 411 760 445
<< poly >>
rect 112 21 412 47
rect 685 21 715 47
rect 112 131 412 157
rect 685 131 715 199
rect 112 157 142 199
rect 88 199 142 215
rect 184 199 251 215
rect 307 199 374 215
rect 416 199 483 215
rect 539 199 606 215
rect 648 199 715 215
rect 88 215 98 249
rect 132 215 142 249
rect 184 215 194 249
rect 228 215 251 249
rect 307 215 330 249
rect 364 215 374 249
rect 416 215 426 249
rect 460 215 483 249
rect 539 215 562 249
rect 596 215 606 249
rect 648 215 658 249
rect 692 215 715 249
rect 88 249 142 265
rect 184 249 251 271
rect 307 249 374 271
rect 416 249 483 271
rect 539 249 606 271
rect 648 249 715 265
rect 685 265 715 297
rect 221 271 251 297
rect 307 271 337 297
rect 453 271 483 297
rect 539 271 569 297
rect 221 437 251 463
rect 307 437 337 463
rect 453 437 483 463
rect 539 437 569 463
rect 685 457 715 483
<< polycont >>
rect 98 215 132 249
rect 194 215 228 249
rect 330 215 364 249
rect 426 215 460 249
rect 562 215 596 249
rect 658 215 692 249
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
rect 407 17 473 59
rect 573 17 639 59
rect 67 51 101 67
rect 726 51 760 67
rect 407 59 423 93
rect 457 59 473 93
rect 573 59 589 93
rect 623 59 639 93
rect 67 101 101 127
rect 726 101 760 343
rect 67 127 692 161
rect 262 161 296 323
rect 494 161 528 323
rect 658 161 692 215
rect 98 199 132 215
rect 194 199 228 215
rect 330 199 364 215
rect 426 199 460 215
rect 562 199 596 215
rect 98 249 132 323
rect 194 249 228 265
rect 330 249 364 265
rect 426 249 460 265
rect 562 249 596 265
rect 658 249 692 265
rect 348 307 382 323
rect 589 307 623 323
rect 98 357 132 391
rect 262 357 296 391
rect 348 357 382 391
rect 494 357 528 391
rect 589 357 623 391
rect 726 377 760 411
rect 98 425 132 527
rect 262 425 296 441
rect 348 425 382 527
rect 494 425 528 441
rect 589 425 623 527
rect 726 445 760 461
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
flabel locali s 194 221 228 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 330 221 364 255 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 426 221 460 255 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel locali s 562 221 596 255 0 FreeSans 200 0 0 0 D
port 4 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali s 726 221 760 255 0 FreeSans 200 0 0 0 X
port 9 nsew signal output
flabel locali s 67 127 101 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 828 544
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
string MASKHINTS_NPC 0 195 828 269
string MASKHINTS_HVTP 0 261 185 582 751 261 828 582 185 493 751 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
