magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 86 47 116 131
rect 362 47 392 157
rect 448 47 478 157
<< scpmos >>
rect 86 297 116 437
rect 172 297 202 437
rect 362 297 392 457
rect 448 297 478 457
rect 534 297 564 457
rect 620 297 650 457
<< ndiff >>
rect 33 47 86 59
rect 116 47 169 67
rect 309 47 362 59
rect 392 47 448 67
rect 478 47 531 59
rect 33 59 41 93
rect 75 59 86 93
rect 309 59 317 93
rect 351 59 362 93
rect 478 59 489 93
rect 523 59 531 93
rect 116 67 127 101
rect 161 67 169 101
rect 392 67 403 101
rect 437 67 448 101
rect 33 93 86 131
rect 309 93 362 157
rect 478 93 531 157
rect 116 101 169 131
rect 392 101 448 157
<< pdiff >>
rect 33 297 86 323
rect 116 297 172 323
rect 202 297 255 323
rect 309 297 362 343
rect 392 297 448 343
rect 478 297 534 343
rect 564 297 620 343
rect 650 297 703 343
rect 33 323 41 357
rect 75 323 86 357
rect 116 323 127 357
rect 161 323 172 357
rect 202 323 213 357
rect 247 323 255 357
rect 309 343 317 377
rect 351 343 362 377
rect 392 343 403 377
rect 437 343 448 377
rect 478 343 489 377
rect 523 343 534 377
rect 564 343 575 377
rect 609 343 620 377
rect 650 343 661 377
rect 695 343 703 377
rect 33 357 86 391
rect 116 357 172 391
rect 202 357 255 391
rect 309 377 362 411
rect 392 377 448 411
rect 478 377 534 411
rect 564 377 620 411
rect 650 377 703 411
rect 33 391 41 425
rect 75 391 86 425
rect 116 391 127 425
rect 161 391 172 425
rect 202 391 213 425
rect 247 391 255 425
rect 309 411 317 445
rect 351 411 362 445
rect 392 411 403 445
rect 437 411 448 445
rect 478 411 489 445
rect 523 411 534 445
rect 564 411 575 445
rect 609 411 620 445
rect 650 411 661 445
rect 695 411 703 445
rect 33 425 86 437
rect 116 425 172 437
rect 202 425 255 437
rect 309 445 362 457
rect 392 445 448 457
rect 478 445 534 457
rect 564 445 620 457
rect 650 445 703 457
<< ndiffc >>
rect 41 59 75 93
rect 317 59 351 93
rect 489 59 523 93
rect 127 67 161 101
rect 403 67 437 101
<< pdiffc >>
rect 41 323 75 357
rect 127 323 161 357
rect 213 323 247 357
rect 317 343 351 377
rect 403 343 437 377
rect 489 343 523 377
rect 575 343 609 377
rect 661 343 695 377
rect 41 391 75 425
rect 127 391 161 425
rect 213 391 247 425
rect 317 411 351 445
rect 403 411 437 445
rect 489 411 523 445
rect 575 411 609 445
rect 661 411 695 445
<< poly >>
rect 86 21 116 47
rect 362 21 392 47
rect 448 21 478 47
rect 86 131 116 199
rect 362 157 392 199
rect 448 157 478 199
rect 49 199 202 215
rect 325 199 650 215
rect 49 215 59 249
rect 93 215 202 249
rect 325 215 335 249
rect 369 215 650 249
rect 49 249 202 265
rect 325 249 650 265
rect 86 265 116 297
rect 172 265 202 297
rect 362 265 392 297
rect 448 265 478 297
rect 534 265 564 297
rect 620 265 650 297
rect 86 437 116 463
rect 172 437 202 463
rect 362 457 392 483
rect 448 457 478 483
rect 534 457 564 483
rect 620 457 650 483
<< polycont >>
rect 59 215 93 249
rect 335 215 369 249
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
rect 41 17 75 59
rect 301 17 367 59
rect 473 17 539 59
rect 127 51 161 67
rect 403 51 437 67
rect 301 59 317 93
rect 351 59 367 93
rect 473 59 489 93
rect 523 59 539 93
rect 41 93 75 109
rect 127 101 161 127
rect 403 101 437 127
rect 127 127 369 161
rect 403 127 609 161
rect 127 161 161 323
rect 335 161 369 215
rect 403 161 437 343
rect 575 161 609 343
rect 59 199 93 215
rect 59 249 93 265
rect 335 249 369 265
rect 41 307 75 323
rect 213 307 247 323
rect 317 327 351 343
rect 489 327 523 343
rect 661 327 695 343
rect 41 357 75 391
rect 127 357 161 391
rect 213 357 247 391
rect 317 377 351 411
rect 403 377 437 411
rect 489 377 523 411
rect 575 377 609 411
rect 661 377 695 411
rect 41 425 75 527
rect 127 425 161 441
rect 213 425 247 527
rect 317 445 351 527
rect 403 445 437 461
rect 489 445 523 527
rect 575 445 609 461
rect 661 445 695 527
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
flabel locali s 59 221 93 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 403 221 437 255 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
flabel locali s 127 127 161 161 0 FreeSans 200 0 0 0 an
<< properties >>
string FIXED_BBOX 0 0 736 544
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_NPC 0 195 736 269
string MASKHINTS_HVTP 0 493 736 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
