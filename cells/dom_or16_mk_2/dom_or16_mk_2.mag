magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2798 582
<< pwell >>
rect 0 -17 2760 203
<< ndiff >>
rect 435 47 491 131
rect 521 47 577 131
rect 711 47 767 177
rect 797 47 859 177
rect 889 47 951 177
rect 981 47 1043 177
rect 1073 47 1135 177
rect 1165 47 1227 177
rect 1257 47 1319 177
rect 1349 47 1411 177
rect 1441 47 1503 177
rect 1533 47 1595 177
rect 1625 47 1687 177
rect 1717 47 1779 177
rect 1809 47 1871 177
rect 1901 47 1963 177
rect 1993 47 2055 177
rect 2085 47 2147 177
rect 2177 47 2239 177
rect 2269 47 2331 177
rect 2361 47 2423 177
rect 2453 47 2515 177
rect 2545 47 2607 177
rect 2637 47 2693 177
<< pdiff >>
rect 168 297 261 497
rect 67 413 123 497
rect 153 413 261 497
rect 291 297 353 497
rect 383 297 476 497
rect 383 329 491 497
rect 521 329 577 497
<< poly >>
rect 123 199 153 523
rect 113 199 167 265
rect 261 199 291 523
rect 251 199 305 265
rect 353 87 383 523
rect 339 87 393 153
rect 491 21 521 523
rect 473 160 539 214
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
rect 1503 21 1533 282
rect 1485 228 1551 282
rect 1595 21 1625 378
rect 1577 324 1643 378
rect 1687 21 1717 282
rect 1669 228 1735 282
rect 1779 21 1809 378
rect 1761 324 1827 378
rect 1871 21 1901 282
rect 1853 228 1919 282
rect 1963 21 1993 378
rect 1945 324 2011 378
rect 2055 21 2085 282
rect 2037 228 2103 282
rect 2147 21 2177 378
rect 2129 324 2195 378
rect 2239 21 2269 282
rect 2221 228 2287 282
rect 2331 21 2361 378
rect 2313 324 2379 378
rect 2423 21 2453 282
rect 2405 228 2471 282
rect 2515 21 2545 378
rect 2497 324 2563 378
rect 2607 21 2637 282
rect 2589 228 2655 282
<< scnmos >>
rect 491 47 521 131
rect 767 47 797 177
rect 859 47 889 177
rect 951 47 981 177
rect 1043 47 1073 177
rect 1135 47 1165 177
rect 1227 47 1257 177
rect 1319 47 1349 177
rect 1411 47 1441 177
rect 1503 47 1533 177
rect 1595 47 1625 177
rect 1687 47 1717 177
rect 1779 47 1809 177
rect 1871 47 1901 177
rect 1963 47 1993 177
rect 2055 47 2085 177
rect 2147 47 2177 177
rect 2239 47 2269 177
rect 2331 47 2361 177
rect 2423 47 2453 177
rect 2515 47 2545 177
rect 2607 47 2637 177
<< scpmoshvt >>
rect 123 413 153 497
rect 261 297 291 497
rect 353 297 383 497
rect 491 329 521 497
<< ndiffc >>
rect 443 67 477 101
rect 535 67 569 101
rect 719 67 753 101
rect 811 67 845 101
rect 903 67 937 101
rect 995 67 1029 101
rect 1087 67 1121 101
rect 1179 67 1213 101
rect 1271 67 1305 101
rect 1363 67 1397 101
rect 1455 67 1489 101
rect 1547 67 1581 101
rect 1639 67 1673 101
rect 1731 67 1765 101
rect 1823 67 1857 101
rect 1915 67 1949 101
rect 2007 67 2041 101
rect 2099 67 2133 101
rect 2191 67 2225 101
rect 2283 67 2317 101
rect 2375 67 2409 101
rect 2467 67 2501 101
rect 2559 67 2593 101
rect 2651 67 2685 101
<< pdiffc >>
rect 75 443 109 477
rect 190 443 224 477
rect 305 375 339 409
rect 305 443 339 477
rect 420 375 454 409
rect 420 443 454 477
rect 535 375 569 409
rect 535 443 569 477
<< polycont >>
rect 123 215 157 249
rect 261 215 295 249
rect 349 103 383 137
rect 489 170 523 204
rect 765 238 799 272
rect 857 334 891 368
rect 949 238 983 272
rect 1041 334 1075 368
rect 1133 238 1167 272
rect 1225 334 1259 368
rect 1317 238 1351 272
rect 1409 334 1443 368
rect 1501 238 1535 272
rect 1593 334 1627 368
rect 1685 238 1719 272
rect 1777 334 1811 368
rect 1869 238 1903 272
rect 1961 334 1995 368
rect 2053 238 2087 272
rect 2145 334 2179 368
rect 2237 238 2271 272
rect 2329 334 2363 368
rect 2421 238 2455 272
rect 2513 334 2547 368
rect 2605 238 2639 272
<< locali >>
rect 0 -17 2760 17
rect 0 527 2760 561
rect 443 51 477 119
rect 535 51 569 119
rect 719 0 753 119
rect 811 51 845 119
rect 903 0 937 119
rect 995 51 1029 119
rect 1087 51 1121 119
rect 1179 51 1213 119
rect 1271 51 1305 119
rect 1363 51 1397 119
rect 1455 51 1489 119
rect 1547 51 1581 119
rect 1639 51 1673 119
rect 1731 51 1765 119
rect 1823 51 1857 119
rect 1915 51 1949 119
rect 2007 51 2041 119
rect 2099 51 2133 119
rect 2191 51 2225 119
rect 2283 51 2317 119
rect 2375 51 2409 119
rect 2467 51 2501 119
rect 2559 0 2593 119
rect 2651 51 2685 119
rect 75 425 109 493
rect 190 425 224 544
rect 305 357 339 493
rect 420 357 454 544
rect 535 357 569 493
rect 121 187 201 289
rect 259 187 339 289
rect 305 85 385 153
rect 489 153 523 221
rect 765 221 799 289
rect 857 289 891 391
rect 949 221 983 289
rect 1041 289 1075 391
rect 1133 221 1167 289
rect 1225 289 1259 391
rect 1317 221 1351 289
rect 1409 289 1443 391
rect 1501 221 1535 289
rect 1593 289 1627 391
rect 1685 221 1719 289
rect 1777 289 1811 391
rect 1869 221 1903 289
rect 1961 289 1995 391
rect 2053 221 2087 289
rect 2145 289 2179 391
rect 2237 221 2271 289
rect 2329 289 2363 391
rect 2421 221 2455 289
rect 2513 289 2547 391
rect 2605 221 2639 289
rect 1501 289 1535 357
rect 1501 323 1535 391
rect 1869 289 1903 357
rect 1869 323 1903 391
rect 1317 289 1351 357
rect 1317 323 1351 391
rect 2237 289 2271 357
rect 2237 323 2271 391
rect 1685 289 1719 357
rect 1685 323 1719 391
rect 2421 289 2455 357
rect 2421 323 2455 391
rect 2053 289 2087 357
rect 2053 323 2087 391
rect 1133 289 1167 357
rect 1133 323 1167 391
rect 535 85 615 119
rect 581 85 615 153
rect 581 119 615 187
rect 581 153 615 221
rect 581 187 615 255
rect 581 221 615 289
rect 535 255 615 289
rect 535 255 569 323
rect 535 289 569 357
rect 1087 119 1121 187
rect 1087 153 1167 187
rect 1133 153 1213 187
rect 1179 153 1259 187
rect 1225 153 1305 187
rect 1271 119 1305 187
rect 1455 119 1489 187
rect 1409 153 1489 187
rect 1363 153 1443 187
rect 1317 153 1397 187
rect 1271 153 1351 187
rect 1639 119 1673 187
rect 1593 153 1673 187
rect 1547 153 1627 187
rect 1501 153 1581 187
rect 1455 153 1535 187
rect 1823 119 1857 187
rect 1777 153 1857 187
rect 1731 153 1811 187
rect 1685 153 1765 187
rect 1639 153 1719 187
rect 2007 119 2041 187
rect 1961 153 2041 187
rect 1915 153 1995 187
rect 1869 153 1949 187
rect 1823 153 1903 187
rect 2191 119 2225 187
rect 2145 153 2225 187
rect 2099 153 2179 187
rect 2053 153 2133 187
rect 2007 153 2087 187
rect 2375 119 2409 187
rect 2329 153 2409 187
rect 2283 153 2363 187
rect 2237 153 2317 187
rect 2191 153 2271 187
rect 259 153 339 187
rect 2605 153 2639 221
rect 2559 153 2639 187
rect 2513 153 2593 187
rect 2467 153 2547 187
rect 2421 153 2501 187
rect 2375 153 2455 187
rect 489 255 569 289
rect 443 255 523 289
rect 397 255 477 289
rect 351 255 431 289
rect 305 255 385 289
rect 1041 153 1121 187
rect 995 153 1075 187
rect 949 153 1029 187
rect 903 153 983 187
rect 857 153 937 187
rect 811 153 891 187
rect 765 153 845 187
rect 719 153 799 187
rect 673 153 753 187
rect 627 153 707 187
rect 581 153 661 187
rect 443 85 477 119
rect 213 85 247 119
rect 167 85 247 119
rect 121 85 201 119
rect 75 85 155 119
rect 75 85 109 153
rect 29 119 109 153
rect 29 119 63 187
rect 29 153 63 221
rect 29 187 63 255
rect 29 221 63 289
rect 29 255 63 323
rect 29 289 63 357
rect 29 323 109 357
rect 75 323 109 391
rect 75 357 109 425
rect 811 85 845 119
rect 995 85 1029 119
rect 1179 85 1213 119
rect 1363 85 1397 119
rect 1547 85 1581 119
rect 1731 85 1765 119
rect 1915 85 1949 119
rect 2099 85 2133 119
rect 2283 85 2317 119
rect 2467 85 2501 119
rect 489 187 523 221
rect 673 221 707 255
rect 673 221 753 255
rect 719 221 799 255
rect 811 255 891 289
rect 765 255 845 289
rect 903 221 983 255
rect 857 221 937 255
rect 2513 391 2547 459
rect 2467 425 2547 459
rect 2421 425 2501 459
rect 2375 425 2455 459
rect 2329 425 2409 459
rect 2283 425 2363 459
rect 2237 425 2317 459
rect 2191 425 2271 459
rect 2145 425 2225 459
rect 2099 425 2179 459
rect 2053 425 2133 459
rect 2007 425 2087 459
rect 1961 425 2041 459
rect 1915 425 1995 459
rect 1869 425 1949 459
rect 1823 425 1903 459
rect 1777 425 1857 459
rect 1731 425 1811 459
rect 1685 425 1765 459
rect 1639 425 1719 459
rect 1593 425 1673 459
rect 1547 425 1627 459
rect 1501 425 1581 459
rect 1455 425 1535 459
rect 1409 425 1489 459
rect 1363 425 1443 459
rect 1317 425 1397 459
rect 1271 425 1351 459
rect 1225 425 1305 459
rect 1179 425 1259 459
rect 1133 425 1213 459
rect 1087 425 1167 459
rect 1041 425 1121 459
rect 995 425 1075 459
rect 949 425 1029 459
rect 949 391 983 459
rect 903 391 983 425
rect 857 391 937 425
rect 2651 85 2685 119
rect 305 323 339 357
rect 167 289 201 357
rect 167 323 247 357
rect 213 323 293 357
rect 259 323 339 357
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
rect 1961 -17 1995 17
rect 1961 527 1995 561
rect 2053 -17 2087 17
rect 2053 527 2087 561
rect 2145 -17 2179 17
rect 2145 527 2179 561
rect 2237 -17 2271 17
rect 2237 527 2271 561
rect 2329 -17 2363 17
rect 2329 527 2363 561
rect 2421 -17 2455 17
rect 2421 527 2455 561
rect 2513 -17 2547 17
rect 2513 527 2547 561
rect 2605 -17 2639 17
rect 2605 527 2639 561
rect 2697 -17 2731 17
rect 2697 527 2731 561
rect 443 85 477 119
rect 213 85 247 119
rect 811 85 845 119
rect 995 85 1029 119
rect 1179 85 1213 119
rect 1363 85 1397 119
rect 1547 85 1581 119
rect 1731 85 1765 119
rect 1915 85 1949 119
rect 2099 85 2133 119
rect 2283 85 2317 119
rect 2467 85 2501 119
rect 489 187 523 221
rect 673 221 707 255
rect 2651 85 2685 119
rect 305 323 339 357
<< metal1 >>
rect 0 -48 2760 48
rect 0 496 2760 592
rect 385 79 489 125
rect 339 79 443 125
rect 293 79 397 125
rect 247 79 351 125
rect 201 79 305 125
rect 799 79 903 125
rect 845 79 949 125
rect 891 79 995 125
rect 937 79 1041 125
rect 1121 79 1225 125
rect 1075 79 1179 125
rect 1029 79 1133 125
rect 1305 79 1409 125
rect 1259 79 1363 125
rect 1213 79 1317 125
rect 1489 79 1593 125
rect 1443 79 1547 125
rect 1397 79 1501 125
rect 1673 79 1777 125
rect 1627 79 1731 125
rect 1581 79 1685 125
rect 1857 79 1961 125
rect 1811 79 1915 125
rect 1765 79 1869 125
rect 2041 79 2145 125
rect 1995 79 2099 125
rect 1949 79 2053 125
rect 2225 79 2329 125
rect 2179 79 2283 125
rect 2133 79 2237 125
rect 2409 79 2513 125
rect 2363 79 2467 125
rect 2317 79 2421 125
rect 477 181 581 227
rect 523 181 627 227
rect 569 181 673 227
rect 615 181 719 227
rect 661 181 719 261
rect 2593 79 2697 125
rect 2547 79 2651 125
rect 2547 79 2605 159
rect 2547 113 2605 193
rect 2547 147 2605 227
rect 2501 181 2605 227
rect 2455 181 2559 227
rect 2409 181 2513 227
rect 2363 181 2467 227
rect 2317 181 2421 227
rect 2271 181 2375 227
rect 2225 181 2329 227
rect 2179 181 2283 227
rect 2133 181 2237 227
rect 2087 181 2191 227
rect 2041 181 2145 227
rect 1995 181 2099 227
rect 1949 181 2053 227
rect 1903 181 2007 227
rect 1857 181 1961 227
rect 1811 181 1915 227
rect 1765 181 1869 227
rect 1719 181 1823 227
rect 1673 181 1777 227
rect 1627 181 1731 227
rect 1581 181 1685 227
rect 1535 181 1639 227
rect 1489 181 1593 227
rect 1443 181 1547 227
rect 1397 181 1501 227
rect 1351 181 1455 227
rect 1305 181 1409 227
rect 1259 181 1363 227
rect 1213 181 1317 227
rect 1167 181 1271 227
rect 1121 181 1225 227
rect 1075 181 1179 227
rect 1029 181 1133 227
rect 983 181 1087 227
rect 937 181 1041 227
rect 891 181 995 227
rect 845 181 949 227
rect 799 181 903 227
rect 753 181 857 227
rect 753 181 811 261
rect 753 215 811 295
rect 753 249 811 329
rect 753 283 811 363
rect 707 317 811 363
rect 661 317 765 363
rect 615 317 719 363
rect 569 317 673 363
rect 523 317 627 363
rect 477 317 581 363
rect 431 317 535 363
rect 385 317 489 363
rect 339 317 443 363
rect 293 317 397 363
<< labels >>
flabel locali s 1501 221 1535 255 0 FreeSans 200 0 0 0 A0
port 1 nsew signal input
flabel locali s 1869 221 1903 255 0 FreeSans 200 0 0 0 A1
port 2 nsew signal input
flabel locali s 1317 221 1351 255 0 FreeSans 200 0 0 0 A2
port 3 nsew signal input
flabel locali s 1409 289 1443 323 0 FreeSans 200 0 0 0 A3
port 4 nsew signal input
flabel locali s 1225 289 1259 323 0 FreeSans 200 0 0 0 A4
port 5 nsew signal input
flabel locali s 2145 289 2179 323 0 FreeSans 200 0 0 0 A5
port 6 nsew signal input
flabel locali s 2237 221 2271 255 0 FreeSans 200 0 0 0 A6
port 7 nsew signal input
flabel locali s 1593 289 1627 323 0 FreeSans 200 0 0 0 A7
port 8 nsew signal input
flabel locali s 2329 289 2363 323 0 FreeSans 200 0 0 0 A8
port 9 nsew signal input
flabel locali s 1777 289 1811 323 0 FreeSans 200 0 0 0 A9
port 10 nsew signal input
flabel locali s 1685 221 1719 255 0 FreeSans 200 0 0 0 A10
port 11 nsew signal input
flabel locali s 1041 289 1075 323 0 FreeSans 200 0 0 0 A11
port 12 nsew signal input
flabel locali s 2421 221 2455 255 0 FreeSans 200 0 0 0 A12
port 13 nsew signal input
flabel locali s 2053 221 2087 255 0 FreeSans 200 0 0 0 A13
port 14 nsew signal input
flabel locali s 1133 221 1167 255 0 FreeSans 200 0 0 0 A14
port 15 nsew signal input
flabel locali s 1961 289 1995 323 0 FreeSans 200 0 0 0 A15
port 16 nsew signal input
flabel locali s 489 153 523 187 0 FreeSans 200 0 0 0 CLK
port 17 nsew clock input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 18 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 19 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 20 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 21 nsew power bidirectional abutment
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 Z
port 22 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2760 544
string MASKHINTS_NSDM 0 -38 2760 203
string MASKHINTS_HVTP 0 250 2760 544
string MASKHINTS_NPC 295 83 349 149 241 149 403 203 295 203 349 269 801 218 947 276 985 218 1131 276 1169 218 1315 276 1353 218 1499 276 1537 218 1683 276 1721 218 1867 276 1905 218 2051 276 2089 218 2235 276 2273 218 2419 276 2457 218 2603 276 745 276 2659 330 801 330 855 388 893 330 1039 388 1077 330 1223 388 1261 330 1407 388 1445 330 1591 388 1629 330 1775 388 1813 330 1959 388 1997 330 2143 388 2181 330 2327 388 2365 330 2511 388 2549 330 2603 388
string MASKHINTS_PSDM 0 271 743 582 743 294 835 582 835 390 913 582 913 294 1019 582 1019 390 1097 582 1097 294 1203 582 1203 390 1281 582 1281 294 1387 582 1387 390 1465 582 1465 294 1571 582 1571 390 1649 582 1649 294 1755 582 1755 390 1833 582 1833 294 1939 582 1939 390 2017 582 2017 294 2123 582 2123 390 2201 582 2201 294 2307 582 2307 390 2385 582 2385 294 2491 582 2491 390 2569 582 2569 294 2661 582 2661 271 2760 582
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string generator ibkeep gen cells/dom_or16_mk_2/dom_or16_mk_2.spec
<< end >>
