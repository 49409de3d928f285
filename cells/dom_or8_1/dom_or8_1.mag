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
<< pdiff >>
rect 1073 297 1166 497
rect 987 297 1043 497
rect 1073 413 1181 497
rect 1211 413 1273 497
rect 1303 413 1359 497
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
rect 951 21 981 266
rect 937 200 991 266
rect 1043 21 1073 523
rect 1033 154 1087 220
rect 1181 199 1211 523
rect 1171 199 1225 265
rect 1273 87 1303 523
rect 1263 87 1317 153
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
<< scpmoshvt >>
rect 1043 297 1073 497
rect 1181 413 1211 497
rect 1273 413 1303 497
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
<< pdiffc >>
rect 995 375 1029 409
rect 995 443 1029 477
rect 1110 443 1144 477
rect 1225 443 1259 477
rect 1317 443 1351 477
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
rect 947 216 981 250
rect 1043 170 1077 204
rect 1181 215 1215 249
rect 1273 103 1307 137
<< locali >>
rect 0 -17 1472 17
rect 0 527 1472 561
rect 75 0 109 119
rect 167 51 201 119
rect 259 51 293 119
rect 351 51 385 119
rect 443 51 477 119
rect 535 51 569 119
rect 627 51 661 119
rect 719 51 753 119
rect 811 51 845 119
rect 903 51 937 119
rect 995 0 1029 119
rect 1087 51 1121 119
rect 995 357 1029 493
rect 1110 425 1144 544
rect 1225 425 1259 493
rect 1317 425 1351 544
rect 121 221 155 289
rect 213 289 247 391
rect 305 221 339 289
rect 397 289 431 391
rect 489 221 523 289
rect 581 289 615 391
rect 673 221 707 289
rect 765 289 799 391
rect 857 391 891 493
rect 903 187 983 289
rect 1041 153 1121 221
rect 1179 187 1259 289
rect 1271 85 1351 153
rect 259 119 293 187
rect 259 153 339 187
rect 305 153 385 187
rect 351 153 431 187
rect 397 153 477 187
rect 443 119 477 187
rect 627 119 661 187
rect 627 153 707 187
rect 673 153 753 187
rect 719 153 799 187
rect 765 153 845 187
rect 811 119 845 187
rect 1225 357 1259 425
rect 1225 323 1259 391
rect 1179 323 1259 357
rect 1133 323 1213 357
rect 1087 323 1167 357
rect 1087 289 1121 357
rect 1087 255 1121 323
rect 1087 221 1121 289
rect 397 187 431 255
rect 397 221 431 255
rect 765 221 799 255
rect 765 187 799 255
rect 1225 425 1259 459
rect 1087 85 1121 119
rect 1271 85 1305 119
rect 995 323 1029 357
rect 1317 323 1351 357
rect 1317 289 1351 357
rect 1317 255 1351 323
rect 1317 221 1351 289
rect 1317 187 1351 255
rect 1317 153 1351 221
rect 167 85 201 119
rect 351 85 385 119
rect 535 119 569 153
rect 719 85 753 119
rect 903 85 937 119
rect 121 289 155 357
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
rect 489 425 569 459
rect 535 425 615 459
rect 581 425 661 459
rect 627 425 707 459
rect 673 391 707 459
rect 673 357 707 425
rect 673 323 707 391
rect 673 323 707 357
rect 857 323 891 357
rect 857 323 937 357
rect 903 289 937 357
rect 1179 221 1213 255
rect 949 221 983 255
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
rect 397 221 431 255
rect 765 221 799 255
rect 1225 425 1259 459
rect 1087 85 1121 119
rect 1271 85 1305 119
rect 995 323 1029 357
rect 1317 323 1351 357
rect 167 85 201 119
rect 351 85 385 119
rect 535 119 569 153
rect 719 85 753 119
rect 903 85 937 119
rect 673 323 707 357
rect 857 323 891 357
rect 1179 221 1213 255
rect 949 221 983 255
<< metal1 >>
rect 0 -48 1472 48
rect 0 496 1472 592
rect 385 215 489 261
rect 431 215 535 261
rect 477 215 581 261
rect 523 215 627 261
rect 569 215 673 261
rect 615 215 719 261
rect 661 215 765 261
rect 707 215 811 261
rect 293 215 397 261
rect 293 215 351 295
rect 293 249 351 329
rect 293 283 351 363
rect 293 317 397 363
rect 339 317 443 363
rect 385 317 489 363
rect 431 317 535 363
rect 477 317 581 363
rect 523 317 627 363
rect 569 317 627 397
rect 569 351 627 431
rect 569 385 627 465
rect 569 419 673 465
rect 615 419 719 465
rect 661 419 765 465
rect 707 419 811 465
rect 753 419 857 465
rect 799 419 903 465
rect 845 419 949 465
rect 891 419 995 465
rect 937 419 1041 465
rect 983 419 1087 465
rect 1029 419 1133 465
rect 1075 419 1179 465
rect 1121 419 1225 465
rect 1167 419 1271 465
rect 1075 79 1179 125
rect 1121 79 1225 125
rect 1167 79 1271 125
rect 1213 79 1317 125
rect 983 317 1087 363
rect 1029 317 1133 363
rect 1075 317 1179 363
rect 1121 317 1225 363
rect 1167 317 1271 363
rect 1213 317 1317 363
rect 1259 317 1363 363
rect 155 79 259 125
rect 201 79 305 125
rect 247 79 351 125
rect 293 79 397 125
rect 523 113 627 159
rect 569 113 673 159
rect 615 113 719 159
rect 661 113 765 159
rect 707 79 765 159
rect 845 79 949 125
rect 799 79 903 125
rect 799 79 857 159
rect 753 113 857 159
rect 385 79 489 125
rect 431 79 489 159
rect 431 113 535 159
rect 661 317 765 363
rect 707 317 811 363
rect 753 317 857 363
rect 799 317 903 363
rect 1121 215 1225 261
rect 1075 215 1179 261
rect 1029 215 1133 261
rect 983 215 1087 261
rect 937 215 1041 261
<< labels >>
flabel locali s 213 289 247 323 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 673 221 707 255 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 857 425 891 459 0 FreeSans 200 0 0 0 A3
port 4 nsew signal input
flabel locali s 397 289 431 323 0 FreeSans 200 0 0 0 A4
port 5 nsew signal input
flabel locali s 581 289 615 323 0 FreeSans 200 0 0 0 A5
port 6 nsew signal input
flabel locali s 765 289 799 323 0 FreeSans 200 0 0 0 A6
port 7 nsew signal input
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 A7
port 8 nsew signal input
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 CLK
port 9 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali s 1317 85 1351 119 0 FreeSans 200 0 0 0 Z
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 544
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
string MASKHINTS_HVTP 0 250 1472 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator ibkeep gen cells/dom_or8_1/dom_or8_1.spec
<< end >>
