magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2522 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 114 47 314 173
rect 370 47 570 173
rect 636 47 1036 173
rect 1092 47 1492 173
rect 2253 47 2283 131
<< scpmos >>
rect 1534 297 1594 437
rect 1650 297 1710 437
rect 1766 297 1826 437
rect 1882 297 1942 437
rect 1998 297 2058 437
rect 2114 297 2174 437
rect 2253 297 2283 417
rect 2339 297 2369 417
<< ndiff >>
rect 61 47 114 59
rect 314 47 370 67
rect 570 47 636 59
rect 1036 47 1092 67
rect 1492 47 1545 59
rect 2177 47 2253 59
rect 2283 47 2336 67
rect 61 59 69 93
rect 103 59 114 93
rect 570 59 581 93
rect 615 59 636 93
rect 1492 59 1503 93
rect 1537 59 1545 93
rect 2177 59 2185 93
rect 2219 59 2253 93
rect 314 67 325 101
rect 359 67 370 101
rect 1036 67 1047 101
rect 1081 67 1092 101
rect 2283 67 2294 101
rect 2328 67 2336 101
rect 61 93 114 173
rect 570 93 636 173
rect 1492 93 1545 173
rect 2177 93 2253 131
rect 314 101 370 173
rect 1036 101 1092 173
rect 2283 101 2336 131
<< pdiff >>
rect 981 297 1534 323
rect 1594 297 1650 323
rect 1710 297 1766 323
rect 1826 297 1882 323
rect 1942 297 1998 323
rect 2058 297 2114 323
rect 2174 297 2253 371
rect 2283 297 2339 371
rect 2369 297 2422 371
rect 981 323 989 357
rect 1023 323 1534 357
rect 1594 323 1605 357
rect 1639 323 1650 357
rect 1710 323 1721 357
rect 1755 323 1766 357
rect 1826 323 1837 357
rect 1871 323 1882 357
rect 1942 323 1953 357
rect 1987 323 1998 357
rect 2058 323 2069 357
rect 2103 323 2114 357
rect 981 357 1534 391
rect 1594 357 1650 391
rect 1710 357 1766 391
rect 1826 357 1882 391
rect 1942 357 1998 391
rect 2058 357 2114 391
rect 2174 371 2185 405
rect 2219 371 2253 405
rect 2283 371 2294 405
rect 2328 371 2339 405
rect 2369 371 2380 405
rect 2414 371 2422 405
rect 981 391 989 425
rect 1023 391 1534 425
rect 1594 391 1605 425
rect 1639 391 1650 425
rect 1710 391 1721 425
rect 1755 391 1766 425
rect 1826 391 1837 425
rect 1871 391 1882 425
rect 1942 391 1953 425
rect 1987 391 1998 425
rect 2058 391 2069 425
rect 2103 391 2114 425
rect 2174 405 2253 417
rect 2283 405 2339 417
rect 2369 405 2422 417
rect 2174 417 2224 437
rect 981 425 1534 437
rect 1594 425 1650 437
rect 1710 425 1766 437
rect 1826 425 1882 437
rect 1942 425 1998 437
rect 2058 425 2114 437
<< ndiffc >>
rect 69 59 103 93
rect 581 59 615 93
rect 1503 59 1537 93
rect 2185 59 2219 93
rect 325 67 359 101
rect 1047 67 1081 101
rect 2294 67 2328 101
<< pdiffc >>
rect 989 323 1023 357
rect 1605 323 1639 357
rect 1721 323 1755 357
rect 1837 323 1871 357
rect 1953 323 1987 357
rect 2069 323 2103 357
rect 2185 371 2219 405
rect 2294 371 2328 405
rect 2380 371 2414 405
rect 989 391 1023 425
rect 1605 391 1639 425
rect 1721 391 1755 425
rect 1837 391 1871 425
rect 1953 391 1987 425
rect 2069 391 2103 425
<< poly >>
rect 114 21 314 47
rect 370 21 570 47
rect 636 21 1036 47
rect 1092 21 1492 47
rect 2253 21 2283 47
rect 2253 131 2283 199
rect 114 173 314 199
rect 370 173 570 199
rect 636 173 1036 188
rect 1092 173 1492 188
rect 636 188 1492 199
rect 114 199 570 215
rect 612 199 666 215
rect 1006 199 1122 218
rect 1534 199 1826 215
rect 1882 199 2174 215
rect 2216 199 2369 215
rect 114 215 257 249
rect 291 215 570 249
rect 612 215 622 249
rect 656 215 666 249
rect 1534 215 1673 249
rect 1707 215 1826 249
rect 1882 215 1905 249
rect 1939 215 2174 249
rect 2216 215 2226 249
rect 2260 215 2369 249
rect 114 249 570 265
rect 612 249 666 265
rect 1534 249 1826 271
rect 1882 249 2174 271
rect 2216 249 2369 265
rect 2253 265 2283 297
rect 2339 265 2369 297
rect 1534 271 1594 297
rect 1650 271 1710 297
rect 1766 271 1826 297
rect 1882 271 1942 297
rect 1998 271 2058 297
rect 2114 271 2174 297
rect 2253 417 2283 443
rect 2339 417 2369 443
rect 1534 437 1594 463
rect 1650 437 1710 463
rect 1766 437 1826 463
rect 1882 437 1942 463
rect 1998 437 2058 463
rect 2114 437 2174 463
<< polycont >>
rect 257 215 291 249
rect 622 215 656 249
rect 1673 215 1707 249
rect 1905 215 1939 249
rect 2226 215 2260 249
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
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2484 17
rect 53 17 119 59
rect 565 17 631 59
rect 1487 17 1553 59
rect 2169 17 2235 59
rect 325 51 359 67
rect 1047 51 1081 67
rect 2294 51 2328 67
rect 53 59 69 93
rect 103 59 119 93
rect 565 59 581 93
rect 615 59 631 93
rect 1487 59 1503 93
rect 1537 59 1553 93
rect 2169 59 2185 93
rect 2219 59 2235 93
rect 325 101 359 127
rect 1047 101 1081 127
rect 2294 101 2328 371
rect 325 127 2260 161
rect 1605 161 1639 323
rect 1837 161 1871 323
rect 2069 161 2103 323
rect 2226 161 2260 215
rect 257 199 291 215
rect 622 199 1023 215
rect 1673 199 1707 215
rect 1905 199 1939 215
rect 656 215 1023 249
rect 257 249 291 265
rect 622 249 1023 265
rect 1673 249 1707 265
rect 1905 249 1939 265
rect 2226 249 2260 265
rect 989 265 1023 323
rect 1721 307 1755 323
rect 1953 307 1987 323
rect 2185 355 2219 371
rect 2380 355 2414 371
rect 989 357 1023 391
rect 1605 357 1639 391
rect 1721 357 1755 391
rect 1837 357 1871 391
rect 1953 357 1987 391
rect 2069 357 2103 391
rect 2185 405 2219 527
rect 2294 405 2328 421
rect 2380 405 2414 527
rect 989 425 1023 527
rect 1605 425 1639 441
rect 1721 425 1755 527
rect 1837 425 1871 441
rect 1953 425 1987 527
rect 2069 425 2103 441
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
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2484 561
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
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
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
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
<< metal1 >>
rect 0 -48 2484 -17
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
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2484 17
rect 0 17 2484 48
rect 0 496 2484 527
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
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2484 561
rect 0 561 2484 592
<< labels >>
flabel locali s 1673 221 1707 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 1905 221 1939 255 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 257 221 291 255 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 2294 221 2328 255 0 FreeSans 200 0 0 0 X
port 8 nsew signal output
flabel locali s 325 127 359 161 0 FreeSans 200 0 0 0 cmp
<< properties >>
string FIXED_BBOX 0 0 2484 544
string MASKHINTS_NSDM 0 -38 2484 203
string MASKHINTS_PSDM 0 271 2484 582
string MASKHINTS_NPC 0 195 2484 269
string MASKHINTS_HVTP 0 261 1498 582 2405 261 2484 582 1498 473 2405 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator make mag (python3 -m merta.layout)
<< end >>
