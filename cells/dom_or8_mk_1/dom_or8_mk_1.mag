magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1970 582
<< pwell >>
rect 0 -17 1932 203
<< ndiff >>
rect 67 47 123 177
rect 153 47 215 177
rect 245 47 307 177
rect 337 47 399 177
rect 429 47 491 177
rect 521 47 583 177
rect 613 47 675 177
rect 705 47 767 177
rect 797 47 859 177
rect 889 47 951 177
rect 981 47 1043 177
rect 1073 47 1135 177
rect 1165 47 1221 177
rect 1309 47 1365 131
rect 1395 47 1451 131
<< pdiff >>
rect 1410 297 1503 497
rect 1309 413 1365 497
rect 1395 413 1503 497
rect 1533 297 1595 497
rect 1625 297 1718 497
rect 1625 413 1733 497
rect 1763 413 1819 497
<< poly >>
rect 123 21 153 282
rect 105 228 171 282
rect 215 21 245 378
rect 197 324 263 378
rect 307 21 337 282
rect 289 228 355 282
rect 399 21 429 378
rect 381 324 447 378
rect 491 21 521 282
rect 473 228 539 282
rect 583 21 613 378
rect 565 324 631 378
rect 675 21 705 282
rect 657 228 723 282
rect 767 21 797 378
rect 749 324 815 378
rect 859 21 889 282
rect 841 228 907 282
rect 951 21 981 378
rect 933 324 999 378
rect 1043 21 1073 282
rect 1025 228 1091 282
rect 1135 21 1165 378
rect 1117 324 1183 378
rect 1365 21 1395 523
rect 1347 160 1413 214
rect 1503 199 1533 523
rect 1493 199 1547 265
rect 1595 87 1625 523
rect 1585 87 1639 153
rect 1733 199 1763 523
rect 1723 199 1777 265
<< scnmos >>
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
rect 399 47 429 177
rect 491 47 521 177
rect 583 47 613 177
rect 675 47 705 177
rect 767 47 797 177
rect 859 47 889 177
rect 951 47 981 177
rect 1043 47 1073 177
rect 1135 47 1165 177
rect 1365 47 1395 131
<< scpmoshvt >>
rect 1365 413 1395 497
rect 1503 297 1533 497
rect 1595 297 1625 497
rect 1733 413 1763 497
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 259 67 293 101
rect 351 67 385 101
rect 443 67 477 101
rect 535 67 569 101
rect 627 67 661 101
rect 719 67 753 101
rect 811 67 845 101
rect 903 67 937 101
rect 995 67 1029 101
rect 1087 67 1121 101
rect 1179 67 1213 101
rect 1317 67 1351 101
rect 1409 67 1443 101
<< pdiffc >>
rect 1317 443 1351 477
rect 1432 443 1466 477
rect 1547 375 1581 409
rect 1547 443 1581 477
rect 1662 443 1696 477
rect 1777 443 1811 477
<< polycont >>
rect 121 238 155 272
rect 213 334 247 368
rect 305 238 339 272
rect 397 334 431 368
rect 489 238 523 272
rect 581 334 615 368
rect 673 238 707 272
rect 765 334 799 368
rect 857 238 891 272
rect 949 334 983 368
rect 1041 238 1075 272
rect 1133 334 1167 368
rect 1363 170 1397 204
rect 1503 215 1537 249
rect 1595 103 1629 137
rect 1733 215 1767 249
<< locali >>
rect 0 -17 1932 17
rect 0 527 1932 561
rect 75 51 109 119
rect 167 51 201 119
rect 259 51 293 119
rect 351 51 385 119
rect 443 51 477 119
rect 535 51 569 119
rect 627 51 661 119
rect 719 51 753 119
rect 811 51 845 119
rect 903 0 937 119
rect 995 51 1029 119
rect 1087 0 1121 119
rect 1179 51 1213 119
rect 1317 51 1351 119
rect 1409 51 1443 119
rect 1317 425 1351 493
rect 1432 425 1466 544
rect 1547 357 1581 493
rect 1662 425 1696 544
rect 1777 425 1811 493
rect 121 221 155 289
rect 213 289 247 391
rect 305 221 339 289
rect 397 289 431 391
rect 489 221 523 289
rect 581 289 615 391
rect 673 221 707 289
rect 765 289 799 391
rect 857 221 891 289
rect 949 289 983 391
rect 1041 221 1075 289
rect 1133 289 1167 391
rect 1363 153 1397 221
rect 1501 187 1581 289
rect 1593 85 1673 153
rect 1731 187 1811 289
rect 305 289 339 357
rect 305 323 339 391
rect 673 289 707 357
rect 673 323 707 391
rect 75 289 155 323
rect 29 289 109 323
rect 29 323 63 391
rect 489 289 523 357
rect 489 323 523 391
rect 1685 289 1765 323
rect 1501 357 1581 391
rect 167 119 201 187
rect 167 153 247 187
rect 213 153 293 187
rect 259 153 339 187
rect 305 153 385 187
rect 351 119 385 187
rect 535 119 569 187
rect 489 153 569 187
rect 443 153 523 187
rect 397 153 477 187
rect 351 153 431 187
rect 719 119 753 187
rect 673 153 753 187
rect 627 153 707 187
rect 581 153 661 187
rect 535 153 615 187
rect 1409 51 1489 85
rect 1455 51 1535 85
rect 1501 51 1581 85
rect 1547 51 1627 85
rect 1271 391 1351 425
rect 1225 391 1305 425
rect 1179 391 1259 425
rect 1133 391 1213 425
rect 1547 153 1627 187
rect 719 153 799 187
rect 765 153 845 187
rect 811 153 891 187
rect 857 153 937 187
rect 903 153 983 187
rect 949 153 1029 187
rect 995 153 1075 187
rect 1041 153 1121 187
rect 1087 153 1167 187
rect 1133 153 1167 221
rect 1133 187 1167 255
rect 1133 221 1167 289
rect 1455 289 1535 323
rect 1409 289 1489 323
rect 1363 289 1443 323
rect 1317 289 1397 323
rect 1317 289 1351 357
rect 1317 323 1351 391
rect 857 255 937 289
rect 903 255 983 289
rect 995 221 1075 255
rect 949 221 1029 255
rect 1317 221 1397 255
rect 1271 221 1351 255
rect 1225 221 1305 255
rect 1225 221 1259 289
rect 1225 255 1259 323
rect 1225 289 1259 323
rect 1041 289 1075 323
rect 1317 85 1351 119
rect 1731 85 1765 119
rect 1731 85 1811 119
rect 1777 85 1811 153
rect 1777 119 1857 153
rect 1823 119 1903 153
rect 1869 119 1903 187
rect 1869 153 1903 221
rect 1869 187 1903 255
rect 1869 221 1903 289
rect 1869 255 1903 323
rect 1869 289 1903 357
rect 1823 323 1903 357
rect 1823 323 1857 391
rect 1777 357 1857 391
rect 1777 357 1811 425
rect 75 85 109 119
rect 259 85 293 119
rect 443 85 477 119
rect 627 85 661 119
rect 811 85 845 119
rect 995 85 1029 119
rect 1179 85 1259 119
rect 1225 85 1259 153
rect 1225 119 1259 187
rect 1225 153 1259 187
rect 1409 357 1443 391
rect 1409 357 1489 391
rect 1455 357 1535 391
rect 1639 323 1719 357
rect 1593 323 1673 357
rect 1593 323 1627 391
rect 1547 357 1627 391
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
rect 765 -17 799 17
rect 765 527 799 561
rect 857 -17 891 17
rect 857 527 891 561
rect 949 -17 983 17
rect 949 527 983 561
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 1317 -17 1351 17
rect 1317 527 1351 561
rect 1409 -17 1443 17
rect 1409 527 1443 561
rect 1501 -17 1535 17
rect 1501 527 1535 561
rect 1593 -17 1627 17
rect 1593 527 1627 561
rect 1685 -17 1719 17
rect 1685 527 1719 561
rect 1777 -17 1811 17
rect 1777 527 1811 561
rect 1869 -17 1903 17
rect 1869 527 1903 561
rect 1225 289 1259 323
rect 1041 289 1075 323
rect 1317 85 1351 119
rect 1731 85 1765 119
rect 75 85 109 119
rect 259 85 293 119
rect 443 85 477 119
rect 627 85 661 119
rect 811 85 845 119
rect 995 85 1029 119
rect 1225 153 1259 187
rect 1409 357 1443 391
<< metal1 >>
rect 0 -48 1932 48
rect 0 496 1932 592
rect 1167 283 1271 329
rect 1121 283 1225 329
rect 1075 283 1179 329
rect 1029 283 1133 329
rect 1305 79 1409 125
rect 1351 79 1455 125
rect 1397 79 1501 125
rect 1443 79 1547 125
rect 1489 79 1593 125
rect 1535 79 1639 125
rect 1581 79 1685 125
rect 1627 79 1731 125
rect 1673 79 1777 125
rect 63 79 167 125
rect 109 79 213 125
rect 155 79 259 125
rect 201 79 305 125
rect 385 79 489 125
rect 339 79 443 125
rect 293 79 397 125
rect 569 79 673 125
rect 523 79 627 125
rect 477 79 581 125
rect 753 79 857 125
rect 707 79 811 125
rect 661 79 765 125
rect 937 79 1041 125
rect 891 79 995 125
rect 845 79 949 125
rect 1213 147 1271 227
rect 1213 181 1317 227
rect 1259 181 1363 227
rect 1305 181 1409 227
rect 1351 181 1455 227
rect 1397 181 1455 261
rect 1397 215 1455 295
rect 1397 249 1455 329
rect 1397 283 1455 363
rect 1397 317 1455 397
<< labels >>
flabel locali s 213 289 247 323 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 673 221 707 255 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 765 289 799 323 0 FreeSans 200 0 0 0 A3
port 4 nsew signal input
flabel locali s 581 289 615 323 0 FreeSans 200 0 0 0 A4
port 5 nsew signal input
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 A5
port 6 nsew signal input
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 A6
port 7 nsew signal input
flabel locali s 397 289 431 323 0 FreeSans 200 0 0 0 A7
port 8 nsew signal input
flabel locali s 857 221 891 255 0 FreeSans 200 0 0 0 CLK
port 9 nsew clock input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali s 1225 85 1259 119 0 FreeSans 200 0 0 0 Z
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1932 544
string MASKHINTS_NSDM 0 -38 1932 203
string MASKHINTS_HVTP 0 250 1932 544
string MASKHINTS_NPC 1539 83 1593 149 1483 149 1649 203 1539 203 1593 269 157 218 303 276 341 218 487 276 525 218 671 276 709 218 855 276 893 218 1039 276 1077 218 1131 276 101 276 1187 330 157 330 211 388 249 330 395 388 433 330 579 388 617 330 763 388 801 330 947 388 985 330 1131 388
string MASKHINTS_PSDM 0 271 99 582 99 294 191 582 191 390 269 582 269 294 375 582 375 390 453 582 453 294 559 582 559 390 637 582 637 294 743 582 743 390 821 582 821 294 927 582 927 390 1005 582 1005 294 1111 582 1111 390 1189 582 1189 271 1932 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator ibkeep gen cells/dom_or8_mk_1/dom_or8_mk_1.spec
<< end >>
