magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 0 -17 1564 203
<< ndiff >>
rect 398 47 491 177
rect 297 47 353 131
rect 383 47 491 131
rect 521 47 583 177
rect 613 47 675 177
rect 705 47 767 177
rect 797 47 859 177
rect 889 47 951 177
rect 981 47 1043 177
rect 1073 47 1135 177
rect 1165 47 1227 177
rect 1257 47 1319 177
rect 1349 47 1411 177
rect 1441 47 1497 177
<< pdiff >>
rect 168 297 261 497
rect 67 413 123 497
rect 153 413 261 497
rect 291 297 353 497
rect 383 297 476 497
rect 383 413 491 497
rect 521 413 577 497
<< poly >>
rect 123 199 153 523
rect 109 199 163 265
rect 261 199 291 523
rect 247 199 301 265
rect 353 21 383 523
rect 343 200 397 266
rect 491 21 521 523
rect 473 206 539 260
rect 583 21 613 356
rect 565 302 631 356
rect 675 21 705 452
rect 657 398 723 452
rect 767 21 797 282
rect 749 228 815 282
rect 859 21 889 378
rect 841 324 907 378
rect 951 21 981 282
rect 933 228 999 282
rect 1043 21 1073 378
rect 1025 324 1091 378
rect 1135 21 1165 282
rect 1117 228 1183 282
rect 1227 21 1257 378
rect 1209 324 1275 378
rect 1319 21 1349 282
rect 1301 228 1367 282
rect 1411 21 1441 378
rect 1393 324 1459 378
<< scnmos >>
rect 353 47 383 131
rect 491 47 521 177
rect 583 47 613 177
rect 675 47 705 177
rect 767 47 797 177
rect 859 47 889 177
rect 951 47 981 177
rect 1043 47 1073 177
rect 1135 47 1165 177
rect 1227 47 1257 177
rect 1319 47 1349 177
rect 1411 47 1441 177
<< scpmoshvt >>
rect 123 413 153 497
rect 261 297 291 497
rect 353 297 383 497
rect 491 413 521 497
<< ndiffc >>
rect 305 67 339 101
rect 420 67 454 101
rect 535 67 569 101
rect 627 67 661 101
rect 719 67 753 101
rect 811 67 845 101
rect 903 67 937 101
rect 995 67 1029 101
rect 1087 67 1121 101
rect 1179 67 1213 101
rect 1271 67 1305 101
rect 1363 67 1397 101
rect 1455 67 1489 101
<< pdiffc >>
rect 75 443 109 477
rect 190 443 224 477
rect 305 375 339 409
rect 305 443 339 477
rect 420 443 454 477
rect 535 443 569 477
<< polycont >>
rect 119 215 153 249
rect 257 215 291 249
rect 353 216 387 250
rect 489 216 523 250
rect 581 312 615 346
rect 673 408 707 442
rect 765 238 799 272
rect 857 334 891 368
rect 949 238 983 272
rect 1041 334 1075 368
rect 1133 238 1167 272
rect 1225 334 1259 368
rect 1317 238 1351 272
rect 1409 334 1443 368
<< locali >>
rect 0 -17 1564 17
rect 0 527 1564 561
rect 305 51 339 119
rect 420 0 454 119
rect 535 51 569 119
rect 627 0 661 119
rect 719 51 753 119
rect 811 51 845 119
rect 903 51 937 119
rect 995 51 1029 119
rect 1087 51 1121 119
rect 1179 51 1213 119
rect 1271 51 1305 119
rect 1363 51 1397 119
rect 1455 51 1489 119
rect 75 425 109 493
rect 190 425 224 544
rect 305 357 339 493
rect 420 425 454 544
rect 535 425 569 493
rect 75 187 155 289
rect 213 187 293 289
rect 351 187 431 289
rect 489 187 523 289
rect 581 289 615 391
rect 673 391 707 459
rect 765 221 799 289
rect 857 289 891 391
rect 949 221 983 289
rect 1041 289 1075 391
rect 1133 221 1167 289
rect 1225 289 1259 391
rect 1317 221 1351 289
rect 1409 289 1443 391
rect 949 289 983 357
rect 949 323 983 391
rect 719 289 799 323
rect 673 289 753 323
rect 765 323 799 391
rect 1133 289 1167 357
rect 1133 323 1167 391
rect 1317 289 1351 357
rect 1317 323 1351 391
rect 1317 221 1397 255
rect 1363 221 1443 255
rect 1409 221 1489 255
rect 1455 221 1535 255
rect 1501 221 1535 289
rect 1501 255 1535 323
rect 811 119 845 187
rect 811 153 891 187
rect 857 153 937 187
rect 903 153 983 187
rect 949 153 1029 187
rect 995 119 1029 187
rect 1179 119 1213 187
rect 1133 153 1213 187
rect 1087 153 1167 187
rect 1041 153 1121 187
rect 995 153 1075 187
rect 1363 119 1397 187
rect 1317 153 1397 187
rect 1271 153 1351 187
rect 1225 153 1305 187
rect 1179 153 1259 187
rect 75 357 109 425
rect 75 323 109 391
rect 75 323 155 357
rect 121 323 201 357
rect 167 323 247 357
rect 213 289 247 357
rect 489 425 569 459
rect 489 391 523 459
rect 489 357 523 425
rect 489 323 523 391
rect 443 323 523 357
rect 397 323 477 357
rect 397 289 431 357
rect 765 153 845 187
rect 719 153 799 187
rect 673 153 753 187
rect 627 153 707 187
rect 581 153 661 187
rect 581 153 615 221
rect 581 187 615 221
rect 397 187 431 221
rect 259 153 339 187
rect 305 153 385 187
rect 489 255 569 289
rect 535 255 615 289
rect 627 357 707 391
rect 581 357 661 391
rect 259 85 339 119
rect 213 85 293 119
rect 167 85 247 119
rect 121 85 201 119
rect 121 85 155 153
rect 121 119 155 187
rect 305 323 339 357
rect 121 255 155 289
rect 535 85 569 119
rect 719 85 753 119
rect 903 85 937 119
rect 1087 85 1121 119
rect 1271 85 1305 119
rect 1455 85 1489 119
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
rect 581 187 615 221
rect 397 187 431 221
rect 305 323 339 357
rect 121 255 155 289
rect 535 85 569 119
rect 719 85 753 119
rect 903 85 937 119
rect 1087 85 1121 119
rect 1271 85 1305 119
rect 1455 85 1489 119
<< metal1 >>
rect 0 -48 1564 48
rect 0 496 1564 592
rect 523 181 627 227
rect 477 181 581 227
rect 431 181 535 227
rect 385 181 489 227
rect 293 283 351 363
rect 247 283 351 329
rect 201 283 305 329
rect 155 283 259 329
rect 109 283 213 329
rect 109 249 167 329
rect 523 79 627 125
rect 569 79 673 125
rect 615 79 719 125
rect 661 79 765 125
rect 845 79 949 125
rect 799 79 903 125
rect 753 79 857 125
rect 1029 79 1133 125
rect 983 79 1087 125
rect 937 79 1041 125
rect 1213 79 1317 125
rect 1167 79 1271 125
rect 1121 79 1225 125
rect 1397 79 1501 125
rect 1351 79 1455 125
rect 1305 79 1409 125
<< labels >>
flabel locali s 949 221 983 255 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 765 221 799 255 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 1409 289 1443 323 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 1041 289 1075 323 0 FreeSans 200 0 0 0 A3
port 4 nsew signal input
flabel locali s 1133 221 1167 255 0 FreeSans 200 0 0 0 A4
port 5 nsew signal input
flabel locali s 857 289 891 323 0 FreeSans 200 0 0 0 A5
port 6 nsew signal input
flabel locali s 1225 289 1259 323 0 FreeSans 200 0 0 0 A6
port 7 nsew signal input
flabel locali s 1317 221 1351 255 0 FreeSans 200 0 0 0 A7
port 8 nsew signal input
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 CLK
port 9 nsew clock input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali s 121 85 155 119 0 FreeSans 200 0 0 0 Z
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1564 544
string MASKHINTS_NSDM 0 -38 1564 203
string MASKHINTS_HVTP 0 250 1564 544
string MASKHINTS_NPC 295 195 349 270 525 196 628 218 525 218 763 254 801 218 947 276 985 218 1131 276 1169 218 1315 276 1353 218 1407 276 469 254 763 276 469 276 1463 308 525 308 579 350 617 308 1463 330 617 330 855 350 893 330 1039 388 1077 330 1223 388 1261 330 1407 388 525 350 855 366 561 366 855 388 561 388 809 404 617 404 671 462 709 404 809 462
string MASKHINTS_PSDM 0 271 331 582 331 272 559 582 559 368 651 582 651 464 729 582 729 294 835 582 835 390 913 582 913 294 1019 582 1019 390 1097 582 1097 294 1203 582 1203 390 1281 582 1281 294 1387 582 1387 390 1465 582 1465 271 1564 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator ibkeep gen cells/dom_or8_1/dom_or8_1.spec
<< end >>
