magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 -17 1472 203
<< ndiff >>
rect 297 47 353 131
rect 383 47 445 131
rect 475 47 537 131
rect 567 47 629 131
rect 659 47 721 131
rect 751 47 813 131
rect 843 47 905 131
rect 935 47 997 131
rect 1027 47 1089 131
rect 1119 47 1181 131
rect 1211 47 1273 131
rect 1303 47 1359 131
<< pdiff >>
rect 67 413 123 497
rect 153 413 215 497
rect 260 297 353 497
rect 245 413 353 497
rect 383 297 439 497
<< poly >>
rect 123 315 153 523
rect 113 315 167 381
rect 215 189 245 523
rect 201 189 255 255
rect 353 21 383 523
rect 339 154 393 220
rect 445 21 475 266
rect 435 200 489 266
rect 537 21 567 384
rect 519 330 585 384
rect 629 21 659 282
rect 611 228 677 282
rect 721 21 751 378
rect 703 324 769 378
rect 813 21 843 282
rect 795 228 861 282
rect 905 21 935 378
rect 887 324 953 378
rect 997 21 1027 282
rect 979 228 1045 282
rect 1089 21 1119 378
rect 1071 324 1137 378
rect 1181 21 1211 282
rect 1163 228 1229 282
rect 1273 21 1303 378
rect 1255 324 1321 378
<< scnmos >>
rect 353 47 383 131
rect 445 47 475 131
rect 537 47 567 131
rect 629 47 659 131
rect 721 47 751 131
rect 813 47 843 131
rect 905 47 935 131
rect 997 47 1027 131
rect 1089 47 1119 131
rect 1181 47 1211 131
rect 1273 47 1303 131
<< scpmoshvt >>
rect 123 413 153 497
rect 215 413 245 497
rect 353 297 383 497
<< ndiffc >>
rect 305 67 339 101
rect 397 67 431 101
rect 489 67 523 101
rect 581 67 615 101
rect 673 67 707 101
rect 765 67 799 101
rect 857 67 891 101
rect 949 67 983 101
rect 1041 67 1075 101
rect 1133 67 1167 101
rect 1225 67 1259 101
rect 1317 67 1351 101
<< pdiffc >>
rect 75 443 109 477
rect 167 443 201 477
rect 282 443 316 477
rect 397 375 431 409
rect 397 443 431 477
<< polycont >>
rect 123 331 157 365
rect 211 205 245 239
rect 349 170 383 204
rect 445 216 479 250
rect 535 340 569 374
rect 627 238 661 272
rect 719 334 753 368
rect 811 238 845 272
rect 903 334 937 368
rect 995 238 1029 272
rect 1087 334 1121 368
rect 1179 238 1213 272
rect 1271 334 1305 368
<< locali >>
rect 0 -17 1472 17
rect 0 527 1472 561
rect 305 51 339 119
rect 397 0 431 119
rect 489 51 523 119
rect 581 51 615 119
rect 673 51 707 119
rect 765 51 799 119
rect 857 51 891 119
rect 949 51 983 119
rect 1041 51 1075 119
rect 1133 51 1167 119
rect 1225 51 1259 119
rect 1317 0 1351 119
rect 75 425 109 544
rect 167 425 201 493
rect 282 425 316 544
rect 397 357 431 493
rect 121 289 201 391
rect 167 187 247 255
rect 305 153 385 221
rect 443 187 523 289
rect 535 323 569 391
rect 627 221 661 289
rect 719 289 753 391
rect 811 221 845 289
rect 903 289 937 391
rect 995 221 1029 289
rect 1087 289 1121 391
rect 1179 221 1213 289
rect 1271 289 1305 391
rect 581 119 615 187
rect 581 153 661 187
rect 627 153 707 187
rect 673 153 753 187
rect 719 153 799 187
rect 765 119 799 187
rect 949 119 983 187
rect 903 153 983 187
rect 857 153 937 187
rect 811 153 891 187
rect 765 153 845 187
rect 1133 119 1167 187
rect 1087 153 1167 187
rect 1041 153 1121 187
rect 995 153 1075 187
rect 949 153 1029 187
rect 167 425 201 459
rect 351 153 385 187
rect 719 187 753 255
rect 719 221 753 255
rect 259 85 339 119
rect 213 85 293 119
rect 213 85 247 153
rect 213 119 247 187
rect 351 357 431 391
rect 305 357 385 391
rect 259 357 339 391
rect 259 357 293 391
rect 213 221 247 255
rect 489 85 523 119
rect 673 85 707 119
rect 857 85 891 119
rect 1041 85 1075 119
rect 1225 85 1259 119
rect 167 289 247 323
rect 213 289 293 323
rect 259 289 339 323
rect 305 289 385 323
rect 351 255 385 323
rect 351 255 431 289
rect 397 255 477 289
rect 1225 391 1305 425
rect 1179 391 1259 425
rect 1179 391 1213 459
rect 1133 425 1213 459
rect 1087 425 1167 459
rect 1041 425 1121 459
rect 995 425 1075 459
rect 949 425 1029 459
rect 903 425 983 459
rect 857 425 937 459
rect 811 425 891 459
rect 765 425 845 459
rect 719 425 799 459
rect 673 425 753 459
rect 627 425 707 459
rect 627 391 661 459
rect 627 357 661 425
rect 627 323 661 391
rect 627 323 661 357
rect 489 187 523 221
rect 811 221 891 255
rect 857 221 891 255
rect 581 221 661 255
rect 581 221 615 255
rect 949 221 1029 255
rect 949 221 983 255
rect 489 357 569 391
rect 489 357 523 391
rect 857 357 937 391
rect 857 357 891 391
rect 1133 221 1213 255
rect 1133 221 1167 255
rect 1041 357 1121 391
rect 1041 357 1075 391
rect 719 357 799 391
rect 765 357 799 391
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
rect 167 425 201 459
rect 351 153 385 187
rect 719 221 753 255
rect 259 357 293 391
rect 213 221 247 255
rect 489 85 523 119
rect 673 85 707 119
rect 857 85 891 119
rect 1041 85 1075 119
rect 1225 85 1259 119
rect 627 323 661 357
rect 489 187 523 221
<< metal1 >>
rect 0 -48 1472 48
rect 0 496 1472 592
rect 155 385 213 465
rect 155 351 213 431
rect 155 317 213 397
rect 109 317 213 363
rect 109 283 167 363
rect 109 249 167 329
rect 109 215 167 295
rect 109 181 167 261
rect 109 147 167 227
rect 109 113 167 193
rect 109 113 213 159
rect 155 113 259 159
rect 201 113 305 159
rect 247 113 351 159
rect 293 113 397 159
rect 339 113 397 193
rect 707 215 765 295
rect 707 249 765 329
rect 707 283 765 363
rect 707 317 765 397
rect 707 351 765 431
rect 707 385 765 465
rect 661 419 765 465
rect 615 419 719 465
rect 569 419 673 465
rect 523 419 627 465
rect 477 419 581 465
rect 431 419 535 465
rect 385 419 489 465
rect 385 385 443 465
rect 385 351 443 431
rect 385 317 443 397
rect 385 283 443 363
rect 385 249 443 329
rect 385 215 443 295
rect 339 215 443 261
rect 339 181 397 261
rect 247 317 305 397
rect 247 283 305 363
rect 247 249 305 329
rect 247 215 305 295
rect 201 215 305 261
rect 477 79 581 125
rect 523 79 627 125
rect 569 79 673 125
rect 615 79 719 125
rect 799 79 903 125
rect 753 79 857 125
rect 707 79 811 125
rect 983 79 1087 125
rect 937 79 1041 125
rect 891 79 995 125
rect 1167 79 1271 125
rect 1121 79 1225 125
rect 1075 79 1179 125
rect 615 283 673 363
rect 615 249 673 329
rect 569 249 673 295
rect 523 249 627 295
rect 477 249 581 295
rect 477 215 535 295
rect 477 181 535 261
<< labels >>
flabel locali s 857 221 891 255 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 581 221 615 255 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 949 221 983 255 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 489 357 523 391 0 FreeSans 200 0 0 0 A3
port 4 nsew signal input
flabel locali s 857 357 891 391 0 FreeSans 200 0 0 0 A4
port 5 nsew signal input
flabel locali s 1133 221 1167 255 0 FreeSans 200 0 0 0 A5
port 6 nsew signal input
flabel locali s 1041 357 1075 391 0 FreeSans 200 0 0 0 A6
port 7 nsew signal input
flabel locali s 765 357 799 391 0 FreeSans 200 0 0 0 A7
port 8 nsew signal input
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 CLK
port 9 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali s 213 85 247 119 0 FreeSans 200 0 0 0 Z
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 544
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_HVTP 0 250 1472 544
string MASKHINTS_NPC 387 150 441 268 157 185 211 258 480 196 580 218 480 218 625 268 663 218 809 276 847 218 993 276 1031 218 1177 276 1215 218 1269 276 103 258 265 312 387 268 625 270 425 270 625 276 425 276 1325 322 157 312 211 385 480 322 1325 330 480 330 717 333 755 330 901 388 939 330 1085 388 1123 330 1269 388 480 333 534 394 571 333 717 388 571 388 671 394
string MASKHINTS_PSDM 0 271 101 582 101 387 179 582 179 271 423 582 423 272 513 582 513 396 591 582 591 294 697 582 697 390 775 582 775 294 881 582 881 390 959 582 959 294 1065 582 1065 390 1143 582 1143 294 1249 582 1249 390 1327 582 1327 271 1472 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator ibkeep gen cells/dom_or8_1/dom_or8_1.spec
<< end >>
