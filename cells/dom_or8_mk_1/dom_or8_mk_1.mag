magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 -17 1472 203
<< ndiff >>
rect 67 47 123 131
rect 153 47 209 131
rect 297 47 353 131
rect 383 47 491 131
rect 521 47 583 131
rect 613 47 675 131
rect 705 47 767 131
rect 797 47 859 131
rect 889 47 951 131
rect 981 47 1043 131
rect 1073 47 1135 131
rect 1165 47 1227 131
rect 1257 47 1319 131
rect 1349 47 1405 131
<< pdiff >>
rect 67 413 123 497
rect 153 413 209 497
rect 383 297 476 497
rect 297 297 353 497
rect 383 413 491 497
rect 521 413 577 497
<< poly >>
rect 123 21 153 254
rect 113 188 167 254
rect 123 316 153 523
rect 113 316 167 382
rect 353 21 383 523
rect 335 160 401 214
rect 491 21 521 523
rect 473 160 539 214
rect 583 21 613 350
rect 565 296 631 350
rect 675 21 705 446
rect 657 392 723 446
rect 767 21 797 350
rect 749 296 815 350
rect 859 21 889 446
rect 841 392 907 446
rect 951 21 981 350
rect 933 296 999 350
rect 1043 21 1073 446
rect 1025 392 1091 446
rect 1135 21 1165 350
rect 1117 296 1183 350
rect 1227 21 1257 446
rect 1209 392 1275 446
rect 1319 21 1349 350
rect 1301 296 1367 350
<< scnmos >>
rect 123 47 153 131
rect 353 47 383 131
rect 491 47 521 131
rect 583 47 613 131
rect 675 47 705 131
rect 767 47 797 131
rect 859 47 889 131
rect 951 47 981 131
rect 1043 47 1073 131
rect 1135 47 1165 131
rect 1227 47 1257 131
rect 1319 47 1349 131
<< scpmoshvt >>
rect 123 413 153 497
rect 353 297 383 497
rect 491 413 521 497
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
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
<< pdiffc >>
rect 75 443 109 477
rect 167 443 201 477
rect 305 375 339 409
rect 305 443 339 477
rect 420 443 454 477
rect 535 443 569 477
<< polycont >>
rect 123 204 157 238
rect 123 332 157 366
rect 351 170 385 204
rect 489 170 523 204
rect 581 306 615 340
rect 673 402 707 436
rect 765 306 799 340
rect 857 402 891 436
rect 949 306 983 340
rect 1041 402 1075 436
rect 1133 306 1167 340
rect 1225 402 1259 436
rect 1317 306 1351 340
<< locali >>
rect 0 -17 1472 17
rect 0 527 1472 561
rect 75 51 109 119
rect 167 51 201 119
rect 305 51 339 119
rect 420 0 454 119
rect 535 51 569 119
rect 627 51 661 119
rect 719 51 753 119
rect 811 51 845 119
rect 903 51 937 119
rect 995 51 1029 119
rect 1087 51 1121 119
rect 1179 51 1213 119
rect 1271 51 1305 119
rect 1363 0 1397 119
rect 75 425 109 493
rect 167 425 201 544
rect 305 357 339 493
rect 420 425 454 544
rect 535 425 569 493
rect 121 187 201 255
rect 121 289 201 391
rect 351 153 385 221
rect 489 153 523 221
rect 581 289 615 357
rect 673 357 707 459
rect 765 289 799 357
rect 857 357 891 459
rect 949 289 983 357
rect 1041 357 1075 459
rect 1133 289 1167 357
rect 1225 357 1259 459
rect 1317 289 1351 357
rect 167 119 201 153
rect 351 153 385 187
rect 627 119 661 187
rect 627 153 707 187
rect 673 153 753 187
rect 719 153 799 187
rect 765 153 845 187
rect 811 119 845 187
rect 995 119 1029 187
rect 949 153 1029 187
rect 903 153 983 187
rect 857 153 937 187
rect 811 153 891 187
rect 1179 119 1213 187
rect 1133 153 1213 187
rect 1087 153 1167 187
rect 1041 153 1121 187
rect 995 153 1075 187
rect 489 391 569 425
rect 489 357 523 425
rect 489 323 523 391
rect 489 289 523 357
rect 443 289 523 323
rect 397 289 477 323
rect 397 255 431 323
rect 397 221 431 289
rect 351 221 431 255
rect 1179 153 1259 187
rect 1225 153 1305 187
rect 1271 153 1351 187
rect 1317 153 1397 187
rect 1363 153 1443 187
rect 1409 153 1443 221
rect 1409 187 1443 255
rect 1409 221 1443 289
rect 1409 255 1443 323
rect 1409 289 1443 357
rect 1409 323 1443 391
rect 1409 357 1443 391
rect 489 357 523 391
rect 29 119 109 153
rect 29 119 63 187
rect 29 153 63 221
rect 29 187 63 255
rect 29 221 63 289
rect 29 255 63 323
rect 29 289 63 357
rect 29 323 63 391
rect 29 357 63 425
rect 29 391 63 459
rect 29 425 109 459
rect 259 85 339 119
rect 259 85 293 153
rect 259 119 293 187
rect 259 153 293 221
rect 259 187 293 255
rect 259 221 293 289
rect 259 255 293 323
rect 213 289 293 323
rect 167 289 247 323
rect 259 323 339 357
rect 535 85 569 119
rect 719 85 753 119
rect 903 85 937 119
rect 1087 85 1121 119
rect 1271 85 1305 119
rect 167 221 201 255
rect 489 221 523 255
rect 1317 221 1351 289
rect 1271 221 1351 255
rect 1225 221 1305 255
rect 1179 221 1259 255
rect 1133 221 1213 255
rect 1087 221 1167 255
rect 1041 221 1121 255
rect 995 221 1075 255
rect 949 221 1029 255
rect 903 221 983 255
rect 857 221 937 255
rect 811 221 891 255
rect 811 221 845 255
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
rect 167 119 201 153
rect 351 153 385 187
rect 1409 357 1443 391
rect 489 357 523 391
rect 535 85 569 119
rect 719 85 753 119
rect 903 85 937 119
rect 1087 85 1121 119
rect 1271 85 1305 119
rect 167 221 201 255
rect 489 221 523 255
rect 811 221 845 255
<< metal1 >>
rect 0 -48 1472 48
rect 0 496 1472 592
rect 155 113 259 159
rect 201 113 305 159
rect 247 113 351 159
rect 293 113 397 159
rect 339 113 397 193
rect 1351 351 1455 397
rect 1305 351 1409 397
rect 1259 351 1363 397
rect 1213 351 1317 397
rect 1167 351 1271 397
rect 1121 351 1225 397
rect 1075 351 1179 397
rect 1029 351 1133 397
rect 983 351 1087 397
rect 937 351 1041 397
rect 891 351 995 397
rect 845 351 949 397
rect 799 351 903 397
rect 753 351 857 397
rect 707 351 811 397
rect 661 351 765 397
rect 615 351 719 397
rect 569 351 673 397
rect 523 351 627 397
rect 477 351 581 397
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
rect 155 215 259 261
rect 201 215 305 261
rect 247 215 305 295
rect 247 249 351 295
rect 293 249 397 295
rect 339 249 443 295
rect 385 249 489 295
rect 431 215 489 295
rect 431 215 535 261
rect 753 215 857 261
rect 707 215 811 261
rect 661 215 765 261
rect 615 215 719 261
rect 569 215 673 261
rect 523 215 627 261
<< labels >>
flabel locali s 765 289 799 323 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 949 289 983 323 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 1133 289 1167 323 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 857 357 891 391 0 FreeSans 200 0 0 0 A3
port 4 nsew signal input
flabel locali s 581 289 615 323 0 FreeSans 200 0 0 0 A4
port 5 nsew signal input
flabel locali s 673 357 707 391 0 FreeSans 200 0 0 0 A5
port 6 nsew signal input
flabel locali s 1041 357 1075 391 0 FreeSans 200 0 0 0 A6
port 7 nsew signal input
flabel locali s 1225 357 1259 391 0 FreeSans 200 0 0 0 A7
port 8 nsew signal input
flabel locali s 489 153 523 187 0 FreeSans 200 0 0 0 CLK
port 9 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali s 305 85 339 119 0 FreeSans 200 0 0 0 Z
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 544
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_HVTP 0 250 1472 544
string MASKHINTS_NPC 617 286 763 344 801 286 947 344 985 286 1131 344 1169 286 1315 344 561 344 1371 398 617 398 671 456 709 398 855 456 893 398 1039 456 1077 398 1223 456 1261 398 1315 456
string MASKHINTS_PSDM 0 271 101 582 101 388 179 582 179 271 559 582 559 362 651 582 651 458 729 582 729 362 835 582 835 458 913 582 913 362 1019 582 1019 458 1097 582 1097 362 1203 582 1203 458 1281 582 1281 362 1373 582 1373 271 1472 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator ibkeep gen cells/dom_or8_mk_1/dom_or8_mk_1.spec
<< end >>
