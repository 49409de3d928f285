magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1786 582
<< pwell >>
rect 0 -17 1748 203
<< ndiff >>
rect 67 47 123 131
rect 153 47 215 131
rect 245 47 307 131
rect 337 47 399 131
rect 429 47 491 131
rect 521 47 583 131
rect 613 47 675 131
rect 705 47 767 131
rect 797 47 859 131
rect 889 47 951 131
rect 981 47 1043 131
rect 1073 47 1129 131
rect 1401 47 1457 131
rect 1487 47 1543 131
<< pdiff >>
rect 987 413 1043 497
rect 1073 413 1129 497
rect 1487 297 1580 497
rect 1401 297 1457 497
rect 1487 413 1595 497
rect 1625 413 1681 497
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
rect 859 21 889 474
rect 841 420 907 474
rect 951 21 981 288
rect 937 222 991 288
rect 1043 21 1073 523
rect 1033 154 1087 220
rect 1457 21 1487 523
rect 1439 160 1505 214
rect 1595 199 1625 523
rect 1585 199 1639 265
<< scnmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 307 47 337 131
rect 399 47 429 131
rect 491 47 521 131
rect 583 47 613 131
rect 675 47 705 131
rect 767 47 797 131
rect 859 47 889 131
rect 951 47 981 131
rect 1043 47 1073 131
rect 1457 47 1487 131
<< scpmoshvt >>
rect 1043 413 1073 497
rect 1457 297 1487 497
rect 1595 413 1625 497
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
rect 1409 67 1443 101
rect 1501 67 1535 101
<< pdiffc >>
rect 995 443 1029 477
rect 1087 443 1121 477
rect 1409 375 1443 409
rect 1409 443 1443 477
rect 1524 443 1558 477
rect 1639 443 1673 477
<< polycont >>
rect 121 238 155 272
rect 213 334 247 368
rect 305 238 339 272
rect 397 334 431 368
rect 489 238 523 272
rect 581 334 615 368
rect 673 238 707 272
rect 765 334 799 368
rect 857 430 891 464
rect 947 238 981 272
rect 1043 170 1077 204
rect 1455 170 1489 204
rect 1595 215 1629 249
<< locali >>
rect 0 -17 1748 17
rect 0 527 1748 561
rect 75 51 109 119
rect 167 51 201 119
rect 259 51 293 119
rect 351 51 385 119
rect 443 51 477 119
rect 535 51 569 119
rect 627 0 661 119
rect 719 51 753 119
rect 811 51 845 119
rect 903 51 937 119
rect 995 51 1029 119
rect 1087 51 1121 119
rect 1409 51 1443 119
rect 1501 0 1535 119
rect 995 425 1029 493
rect 1087 425 1121 544
rect 1409 357 1443 493
rect 1524 425 1558 544
rect 1639 425 1673 493
rect 121 221 155 289
rect 213 289 247 391
rect 305 221 339 289
rect 397 289 431 391
rect 489 221 523 289
rect 581 289 615 391
rect 673 221 707 289
rect 765 289 799 391
rect 857 391 891 493
rect 903 221 983 289
rect 1041 153 1121 221
rect 1455 153 1489 221
rect 1593 187 1673 289
rect 75 119 109 187
rect 29 153 109 187
rect 29 153 63 221
rect 29 187 63 255
rect 29 221 63 289
rect 29 255 63 323
rect 29 289 63 357
rect 29 323 109 357
rect 75 323 155 357
rect 121 323 155 391
rect 121 357 155 425
rect 121 391 155 459
rect 121 425 201 459
rect 167 425 247 459
rect 213 425 293 459
rect 259 425 339 459
rect 305 425 385 459
rect 351 425 431 459
rect 397 425 477 459
rect 443 425 523 459
rect 489 425 523 459
rect 995 425 1029 459
rect 259 85 293 119
rect 443 85 477 119
rect 811 85 845 119
rect 995 85 1029 119
rect 1455 221 1489 289
rect 1409 255 1489 289
rect 1363 255 1443 289
rect 1317 255 1397 289
rect 1271 255 1351 289
rect 1225 255 1305 289
rect 1179 255 1259 289
rect 1133 255 1213 289
rect 1133 255 1167 323
rect 1087 289 1167 323
rect 1041 289 1121 323
rect 1041 289 1075 357
rect 995 323 1075 357
rect 995 323 1029 391
rect 995 357 1029 425
rect 75 85 109 119
rect 1409 85 1443 119
rect 1593 85 1627 119
rect 1593 85 1627 153
rect 1593 119 1627 187
rect 1409 323 1443 357
rect 1501 323 1535 357
rect 1501 323 1581 357
rect 1547 323 1627 357
rect 1593 289 1627 357
rect 581 391 615 459
rect 581 425 661 459
rect 627 425 707 459
rect 673 391 707 459
rect 673 357 707 425
rect 673 323 707 391
rect 673 289 707 357
rect 1041 187 1075 221
rect 673 323 707 357
rect 167 119 201 187
rect 167 153 247 187
rect 213 153 293 187
rect 259 153 339 187
rect 305 153 385 187
rect 351 119 385 187
rect 535 119 569 187
rect 535 153 615 187
rect 581 153 661 187
rect 627 153 707 187
rect 673 153 753 187
rect 719 119 753 187
rect 903 119 937 187
rect 857 153 937 187
rect 811 153 891 187
rect 811 153 845 221
rect 811 187 845 255
rect 765 221 845 255
rect 765 221 799 255
rect 581 221 615 255
rect 581 187 615 255
rect 213 187 247 255
rect 213 221 247 255
rect 1087 85 1121 119
rect 1639 391 1673 425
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
rect 489 425 523 459
rect 995 425 1029 459
rect 259 85 293 119
rect 443 85 477 119
rect 811 85 845 119
rect 995 85 1029 119
rect 75 85 109 119
rect 1409 85 1443 119
rect 1593 85 1627 119
rect 1409 323 1443 357
rect 1501 323 1535 357
rect 1041 187 1075 221
rect 673 323 707 357
rect 765 221 799 255
rect 581 221 615 255
rect 213 221 247 255
rect 1087 85 1121 119
rect 1639 391 1673 425
<< metal1 >>
rect 0 -48 1748 48
rect 0 496 1748 592
rect 477 419 581 465
rect 523 419 627 465
rect 569 419 673 465
rect 615 419 719 465
rect 661 419 765 465
rect 707 419 811 465
rect 753 419 857 465
rect 799 419 903 465
rect 845 419 949 465
rect 891 419 995 465
rect 937 419 1041 465
rect 247 79 351 125
rect 293 79 397 125
rect 339 79 443 125
rect 385 79 489 125
rect 799 79 903 125
rect 845 79 949 125
rect 891 79 995 125
rect 937 79 1041 125
rect 477 79 581 125
rect 523 79 627 125
rect 569 79 673 125
rect 615 79 719 125
rect 661 79 765 125
rect 707 79 811 125
rect 155 79 259 125
rect 109 79 213 125
rect 63 79 167 125
rect 1397 79 1501 125
rect 1443 79 1547 125
rect 1489 79 1593 125
rect 1535 79 1639 125
rect 1397 317 1501 363
rect 1443 317 1547 363
rect 983 181 1087 227
rect 937 181 1041 227
rect 891 181 995 227
rect 845 181 949 227
rect 845 181 903 261
rect 845 215 903 295
rect 845 249 903 329
rect 845 283 903 363
rect 799 317 903 363
rect 753 317 857 363
rect 707 317 811 363
rect 661 317 765 363
rect 753 181 811 261
rect 707 181 811 227
rect 661 181 765 227
rect 615 181 719 227
rect 569 181 673 227
rect 569 181 627 261
rect 201 215 305 261
rect 247 215 351 261
rect 293 215 397 261
rect 339 215 443 261
rect 385 215 489 261
rect 431 215 535 261
rect 477 181 535 261
rect 477 181 581 227
rect 1075 79 1179 125
rect 1121 79 1179 159
rect 1121 113 1225 159
rect 1167 113 1271 159
rect 1213 113 1317 159
rect 1259 113 1363 159
rect 1305 113 1363 193
rect 1305 147 1363 227
rect 1305 181 1409 227
rect 1351 181 1455 227
rect 1397 181 1501 227
rect 1443 181 1547 227
rect 1489 181 1593 227
rect 1535 181 1639 227
rect 1581 181 1685 227
rect 1627 181 1685 261
rect 1627 215 1685 295
rect 1627 249 1685 329
rect 1627 283 1685 363
rect 1627 317 1685 397
rect 1627 351 1685 431
<< labels >>
flabel locali s 949 221 983 255 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 A3
port 4 nsew signal input
flabel locali s 857 425 891 459 0 FreeSans 200 0 0 0 A4
port 5 nsew signal input
flabel locali s 213 289 247 323 0 FreeSans 200 0 0 0 A5
port 6 nsew signal input
flabel locali s 397 289 431 323 0 FreeSans 200 0 0 0 A6
port 7 nsew signal input
flabel locali s 765 289 799 323 0 FreeSans 200 0 0 0 A7
port 8 nsew signal input
flabel locali s 1041 153 1075 187 0 FreeSans 200 0 0 0 CLK
port 9 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali s 1409 85 1443 119 0 FreeSans 200 0 0 0 Z
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1748 544
string MASKHINTS_NSDM 0 -38 1748 203
string MASKHINTS_PSDM 0 271 1748 582
string MASKHINTS_HVTP 0 250 1748 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator ibkeep gen cells/dom_or8_mk_1/dom_or8_mk_1.spec
<< end >>
