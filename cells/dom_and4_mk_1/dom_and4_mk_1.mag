magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 0 -17 1380 203
<< ndiff >>
rect 67 47 123 177
rect 153 47 215 177
rect 245 47 307 177
rect 337 47 399 177
rect 429 47 522 177
rect 429 47 537 131
rect 567 47 623 131
rect 711 47 767 177
rect 797 47 859 177
rect 889 47 982 177
rect 889 47 997 131
rect 1027 47 1083 131
<< pdiff >>
rect 904 297 997 497
rect 803 413 859 497
rect 889 413 997 497
rect 1027 297 1089 497
rect 1119 297 1212 497
rect 1119 413 1227 497
rect 1257 413 1313 497
<< poly >>
rect 123 21 153 282
rect 105 228 171 282
rect 215 21 245 378
rect 197 324 263 378
rect 307 21 337 282
rect 289 228 355 282
rect 399 21 429 378
rect 381 324 447 378
rect 537 21 567 282
rect 519 228 585 282
rect 767 21 797 356
rect 749 302 815 356
rect 859 21 889 523
rect 841 206 907 260
rect 997 21 1027 523
rect 983 200 1037 266
rect 1089 199 1119 523
rect 1079 199 1133 265
rect 1227 199 1257 523
rect 1217 199 1271 265
<< scnmos >>
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
rect 399 47 429 177
rect 537 47 567 131
rect 767 47 797 177
rect 859 47 889 177
rect 997 47 1027 131
<< scpmoshvt >>
rect 859 413 889 497
rect 997 297 1027 497
rect 1089 297 1119 497
rect 1227 413 1257 497
<< ndiffc >>
rect 75 67 109 101
rect 167 67 201 101
rect 259 67 293 101
rect 351 67 385 101
rect 466 67 500 101
rect 581 67 615 101
rect 719 67 753 101
rect 811 67 845 101
rect 926 67 960 101
rect 1041 67 1075 101
<< pdiffc >>
rect 811 443 845 477
rect 926 443 960 477
rect 1041 375 1075 409
rect 1041 443 1075 477
rect 1156 443 1190 477
rect 1271 443 1305 477
<< polycont >>
rect 121 238 155 272
rect 213 334 247 368
rect 305 238 339 272
rect 397 334 431 368
rect 535 238 569 272
rect 765 312 799 346
rect 857 216 891 250
rect 993 216 1027 250
rect 1089 215 1123 249
rect 1227 215 1261 249
<< locali >>
rect 0 -17 1380 17
rect 0 527 1380 561
rect 75 51 109 119
rect 167 51 201 119
rect 259 51 293 119
rect 351 51 385 119
rect 466 51 500 119
rect 581 51 615 119
rect 719 0 753 119
rect 811 51 845 119
rect 926 0 960 119
rect 1041 51 1075 119
rect 811 425 845 493
rect 926 425 960 544
rect 1041 357 1075 493
rect 1156 425 1190 544
rect 1271 425 1305 493
rect 121 221 155 289
rect 213 289 247 391
rect 305 221 339 289
rect 397 289 431 391
rect 535 221 569 289
rect 765 289 799 391
rect 857 187 891 289
rect 949 187 1029 289
rect 1087 187 1167 289
rect 1225 187 1305 289
rect 305 289 339 357
rect 305 323 339 391
rect 75 289 155 323
rect 29 289 109 323
rect 29 323 63 391
rect 489 85 523 119
rect 489 323 523 357
rect 489 323 569 357
rect 535 323 615 357
rect 581 323 661 357
rect 627 323 707 357
rect 673 323 707 391
rect 673 357 707 425
rect 673 391 707 459
rect 673 425 753 459
rect 719 425 799 459
rect 765 425 845 459
rect 995 153 1075 187
rect 1041 153 1121 187
rect 811 425 891 459
rect 857 391 891 459
rect 857 357 891 425
rect 857 323 891 391
rect 857 323 937 357
rect 903 323 983 357
rect 949 289 983 357
rect 535 255 615 289
rect 581 255 661 289
rect 627 255 707 289
rect 673 255 753 289
rect 719 255 799 289
rect 811 255 891 289
rect 765 255 845 289
rect 1041 85 1121 119
rect 1087 85 1167 119
rect 1133 85 1213 119
rect 1179 85 1259 119
rect 1225 85 1259 153
rect 1225 119 1259 187
rect 1041 323 1121 357
rect 1087 323 1167 357
rect 1133 323 1213 357
rect 1179 323 1259 357
rect 1225 289 1259 357
rect 75 119 109 187
rect 75 153 155 187
rect 121 153 155 187
rect 121 357 155 391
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
rect 489 391 523 459
rect 489 391 569 425
rect 535 391 615 425
rect 581 391 615 425
rect 811 85 845 119
rect 581 119 661 153
rect 627 119 661 187
rect 627 153 661 221
rect 627 187 707 221
rect 673 187 753 221
rect 719 187 799 221
rect 765 187 799 221
rect 1271 391 1305 425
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
rect 489 85 523 119
rect 489 323 523 357
rect 121 153 155 187
rect 121 357 155 391
rect 581 391 615 425
rect 811 85 845 119
rect 765 187 799 221
rect 1271 391 1305 425
<< metal1 >>
rect 0 -48 1380 48
rect 0 496 1380 592
rect 477 79 535 159
rect 477 113 535 193
rect 477 147 535 227
rect 477 181 535 261
rect 477 215 535 295
rect 477 249 535 329
rect 477 283 535 363
rect 109 147 167 227
rect 109 181 167 261
rect 109 215 167 295
rect 109 249 167 329
rect 109 283 167 363
rect 109 317 167 397
rect 569 351 627 431
rect 569 317 627 397
rect 569 283 627 363
rect 569 249 627 329
rect 569 215 627 295
rect 569 181 627 261
rect 569 147 627 227
rect 569 113 627 193
rect 569 113 673 159
rect 615 79 673 159
rect 615 79 719 125
rect 661 79 765 125
rect 707 79 811 125
rect 753 79 857 125
rect 753 181 857 227
rect 799 181 903 227
rect 845 181 949 227
rect 891 181 995 227
rect 937 181 1041 227
rect 983 181 1087 227
rect 1029 181 1133 227
rect 1075 181 1179 227
rect 1121 181 1225 227
rect 1167 181 1271 227
rect 1213 181 1317 227
rect 1259 181 1317 261
rect 1259 215 1317 295
rect 1259 249 1317 329
rect 1259 283 1317 363
rect 1259 317 1317 397
rect 1259 351 1317 431
<< labels >>
flabel locali s 397 289 431 323 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 213 289 247 323 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 D
port 4 nsew signal input
flabel locali s 857 221 891 255 0 FreeSans 200 0 0 0 CLK
port 5 nsew clock input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 6 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 7 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 8 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 9 nsew power bidirectional abutment
flabel locali s 1041 85 1075 119 0 FreeSans 200 0 0 0 Z
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1380 544
string MASKHINTS_NSDM 0 -38 1380 203
string MASKHINTS_HVTP 0 250 1380 544
string MASKHINTS_NPC 1031 195 1085 270 801 196 855 254 157 218 303 276 341 218 395 276 745 254 911 308 101 276 451 330 801 308 855 366 157 330 211 388 249 330 395 388
string MASKHINTS_PSDM 0 271 99 582 99 294 191 582 191 390 269 582 269 294 375 582 375 390 453 582 453 294 591 582 591 271 743 582 743 368 821 582 821 272 1049 582 1049 271 1380 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator ibkeep gen cells/dom_and4_mk_1/dom_and4_mk_1.spec
<< end >>
