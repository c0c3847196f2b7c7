magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 83 47 113 131
rect 273 47 303 157
rect 359 47 389 157
<< scpmos >>
rect 83 297 113 465
rect 273 297 303 457
rect 359 297 389 457
rect 445 297 475 457
rect 531 297 561 457
<< ndiff >>
rect 30 47 83 59
rect 113 47 166 67
rect 220 47 273 59
rect 303 47 359 67
rect 389 47 442 59
rect 30 59 38 93
rect 72 59 83 93
rect 220 59 228 93
rect 262 59 273 93
rect 389 59 400 93
rect 434 59 442 93
rect 113 67 124 101
rect 158 67 166 101
rect 303 67 314 101
rect 348 67 359 101
rect 30 93 83 131
rect 220 93 273 157
rect 389 93 442 157
rect 113 101 166 131
rect 303 101 359 157
<< pdiff >>
rect 30 297 83 351
rect 113 297 166 351
rect 220 297 273 343
rect 303 297 359 343
rect 389 297 445 343
rect 475 297 531 343
rect 561 297 614 343
rect 220 343 228 377
rect 262 343 273 377
rect 303 343 314 377
rect 348 343 359 377
rect 389 343 400 377
rect 434 343 445 377
rect 475 343 486 377
rect 520 343 531 377
rect 561 343 572 377
rect 606 343 614 377
rect 30 351 38 385
rect 72 351 83 385
rect 113 351 124 385
rect 158 351 166 385
rect 220 377 273 411
rect 303 377 359 411
rect 389 377 445 411
rect 475 377 531 411
rect 561 377 614 411
rect 30 385 83 419
rect 113 385 166 419
rect 220 411 228 445
rect 262 411 273 445
rect 303 411 314 445
rect 348 411 359 445
rect 389 411 400 445
rect 434 411 445 445
rect 475 411 486 445
rect 520 411 531 445
rect 561 411 572 445
rect 606 411 614 445
rect 30 419 38 453
rect 72 419 83 453
rect 113 419 124 453
rect 158 419 166 453
rect 220 445 273 457
rect 303 445 359 457
rect 389 445 445 457
rect 475 445 531 457
rect 561 445 614 457
rect 30 453 83 465
rect 113 453 166 465
<< ndiffc >>
rect 38 59 72 93
rect 228 59 262 93
rect 400 59 434 93
rect 124 67 158 101
rect 314 67 348 101
<< pdiffc >>
rect 228 343 262 377
rect 314 343 348 377
rect 400 343 434 377
rect 486 343 520 377
rect 572 343 606 377
rect 38 351 72 385
rect 124 351 158 385
rect 228 411 262 445
rect 314 411 348 445
rect 400 411 434 445
rect 486 411 520 445
rect 572 411 606 445
rect 38 419 72 453
rect 124 419 158 453
<< poly >>
rect 83 21 113 47
rect 273 21 303 47
rect 359 21 389 47
rect 83 131 113 199
rect 273 157 303 199
rect 359 157 389 199
rect 46 199 113 215
rect 236 199 561 215
rect 46 215 56 249
rect 90 215 113 249
rect 236 215 246 249
rect 280 215 561 249
rect 46 249 113 265
rect 236 249 561 265
rect 83 265 113 297
rect 273 265 303 297
rect 359 265 389 297
rect 445 265 475 297
rect 531 265 561 297
rect 273 457 303 483
rect 359 457 389 483
rect 445 457 475 483
rect 531 457 561 483
rect 83 465 113 491
<< polycont >>
rect 56 215 90 249
rect 246 215 280 249
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 38 17 72 59
rect 212 17 278 59
rect 384 17 450 59
rect 124 51 158 67
rect 314 51 348 67
rect 212 59 228 93
rect 262 59 278 93
rect 384 59 400 93
rect 434 59 450 93
rect 38 93 72 109
rect 124 101 158 127
rect 314 101 348 127
rect 124 127 280 161
rect 314 127 520 161
rect 124 161 158 351
rect 246 161 280 215
rect 314 161 348 343
rect 486 161 520 343
rect 56 199 90 215
rect 56 249 90 265
rect 246 249 280 265
rect 228 327 262 343
rect 400 327 434 343
rect 572 327 606 343
rect 38 335 72 351
rect 228 377 262 411
rect 314 377 348 411
rect 400 377 434 411
rect 486 377 520 411
rect 572 377 606 411
rect 38 385 72 419
rect 124 385 158 419
rect 228 445 262 527
rect 314 445 348 461
rect 400 445 434 527
rect 486 445 520 461
rect 572 445 606 527
rect 38 453 72 527
rect 124 453 158 469
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
<< metal1 >>
rect 0 -48 644 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 17 644 48
rect 0 496 644 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 561 644 592
<< labels >>
flabel locali s 56 221 90 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 314 221 348 255 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
flabel locali s 124 127 158 161 0 FreeSans 200 0 0 0 an
<< properties >>
string FIXED_BBOX 0 0 644 544
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 582
string MASKHINTS_NPC 0 195 644 269
string MASKHINTS_HVTP 0 501 644 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
