magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798174004
<< checkpaint >>
rect -2193 -2399 3325 3393
<< nmos >>
rect 76 794 176 994
rect 253 794 352 994
rect 428 794 528 994
rect 604 794 704 994
rect 780 794 880 994
rect 956 794 1056 994
rect 76 0 176 200
rect 252 0 352 200
rect 428 0 528 200
rect 604 0 704 200
rect 780 0 880 200
rect 956 0 1056 200
rect 352 794 353 994
<< ndiff >>
rect 0 980 76 994
rect 0 808 22 980
rect 54 808 76 980
rect 0 794 76 808
rect 176 980 252 994
rect 176 808 198 980
rect 230 808 252 980
rect 176 794 252 808
rect 353 980 428 994
rect 353 808 374 980
rect 406 808 428 980
rect 353 794 428 808
rect 528 980 604 994
rect 528 808 550 980
rect 582 808 604 980
rect 528 794 604 808
rect 704 980 780 994
rect 704 808 726 980
rect 758 808 780 980
rect 704 794 780 808
rect 880 980 956 994
rect 880 808 902 980
rect 934 808 956 980
rect 880 794 956 808
rect 1056 980 1132 994
rect 1056 808 1078 980
rect 1110 808 1132 980
rect 1056 794 1132 808
rect 0 186 76 200
rect 0 14 22 186
rect 54 14 76 186
rect 0 0 76 14
rect 176 186 252 200
rect 176 14 198 186
rect 230 14 252 186
rect 176 0 252 14
rect 352 186 428 200
rect 352 14 374 186
rect 406 14 428 186
rect 352 0 428 14
rect 528 186 604 200
rect 528 14 550 186
rect 582 14 604 186
rect 528 0 604 14
rect 704 186 780 200
rect 704 14 726 186
rect 758 14 780 186
rect 704 0 780 14
rect 880 186 956 200
rect 880 14 902 186
rect 934 14 956 186
rect 880 0 956 14
rect 1056 186 1132 200
rect 1056 14 1078 186
rect 1110 14 1132 186
rect 1056 0 1132 14
rect 252 794 253 994
<< ndiffc >>
rect 22 808 54 980
rect 198 808 230 980
rect 374 808 406 980
rect 550 808 582 980
rect 726 808 758 980
rect 902 808 934 980
rect 1078 808 1110 980
rect 22 14 54 186
rect 198 14 230 186
rect 374 14 406 186
rect 550 14 582 186
rect 726 14 758 186
rect 902 14 934 186
rect 1078 14 1110 186
<< psubdiff >>
rect -193 1368 1325 1393
rect -193 1336 -79 1368
rect 1211 1336 1325 1368
rect -193 1311 1325 1336
rect -193 1279 -111 1311
rect -193 -285 -168 1279
rect -136 -285 -111 1279
rect 1243 1279 1325 1311
rect -193 -317 -111 -285
rect 1243 -285 1268 1279
rect 1300 -285 1325 1279
rect 1243 -317 1325 -285
rect -193 -342 1325 -317
rect -193 -374 -79 -342
rect 1211 -374 1325 -342
rect -193 -399 1325 -374
<< psubdiffcont >>
rect -79 1336 1211 1368
rect -168 -285 -136 1279
rect 1268 -285 1300 1279
rect -79 -374 1211 -342
<< poly >>
rect 76 1093 176 1107
rect 76 1061 110 1093
rect 142 1061 176 1093
rect 76 994 176 1061
rect 252 1093 352 1107
rect 252 1061 286 1093
rect 318 1061 352 1093
rect 252 994 352 1061
rect 780 1093 880 1107
rect 780 1061 814 1093
rect 846 1061 880 1093
rect 428 994 528 1030
rect 604 994 704 1030
rect 780 994 880 1061
rect 956 1093 1056 1107
rect 956 1061 990 1093
rect 1022 1061 1056 1093
rect 956 994 1056 1061
rect 76 758 176 794
rect 252 758 352 794
rect 428 727 528 794
rect 428 695 462 727
rect 494 695 528 727
rect 428 681 528 695
rect 604 727 704 794
rect 780 758 880 794
rect 956 758 1056 794
rect 604 695 638 727
rect 670 695 704 727
rect 604 681 704 695
rect 76 299 176 313
rect 76 267 110 299
rect 142 267 176 299
rect 76 200 176 267
rect 428 299 528 313
rect 428 267 462 299
rect 494 267 528 299
rect 252 200 352 236
rect 428 200 528 267
rect 604 299 704 313
rect 604 267 638 299
rect 670 267 704 299
rect 604 200 704 267
rect 956 299 1056 313
rect 956 267 990 299
rect 1022 267 1056 299
rect 780 200 880 236
rect 956 200 1056 267
rect 76 -36 176 0
rect 252 -67 352 0
rect 428 -36 528 0
rect 604 -36 704 0
rect 252 -99 286 -67
rect 318 -99 352 -67
rect 252 -113 352 -99
rect 780 -67 880 0
rect 956 -36 1056 0
rect 780 -99 814 -67
rect 846 -99 880 -67
rect 780 -113 880 -99
<< polycont >>
rect 110 1061 142 1093
rect 286 1061 318 1093
rect 814 1061 846 1093
rect 990 1061 1022 1093
rect 462 695 494 727
rect 638 695 670 727
rect 110 267 142 299
rect 462 267 494 299
rect 638 267 670 299
rect 990 267 1022 299
rect 286 -99 318 -67
rect 814 -99 846 -67
<< metal1 >>
rect -193 1372 1325 1393
rect -193 1332 -79 1372
rect 1211 1332 1325 1372
rect -193 1311 1325 1332
rect -193 1279 -111 1311
rect -193 -285 -172 1279
rect -132 1120 -111 1279
rect 1243 1279 1325 1311
rect 1243 1120 1264 1279
rect -132 1093 147 1120
rect -132 1061 110 1093
rect 142 1061 147 1093
rect -132 1034 147 1061
rect 281 1097 323 1120
rect 281 1057 282 1097
rect 322 1057 323 1097
rect 281 1034 323 1057
rect 809 1097 851 1120
rect 809 1057 810 1097
rect 850 1057 851 1097
rect 809 1034 851 1057
rect 985 1093 1264 1120
rect 985 1061 990 1093
rect 1022 1061 1264 1093
rect 985 1034 1264 1061
rect -132 990 -111 1034
rect 1243 990 1264 1034
rect -132 980 67 990
rect -132 808 22 980
rect 54 808 67 980
rect -132 798 67 808
rect 185 989 243 990
rect 185 799 194 989
rect 234 799 243 989
rect 185 798 243 799
rect 361 989 419 990
rect 361 799 370 989
rect 410 799 419 989
rect 361 798 419 799
rect 537 989 595 990
rect 537 799 546 989
rect 586 799 595 989
rect 537 798 595 799
rect 713 989 771 990
rect 713 799 722 989
rect 762 799 771 989
rect 713 798 771 799
rect 889 989 947 990
rect 889 799 898 989
rect 938 799 947 989
rect 889 798 947 799
rect 1065 980 1264 990
rect 1065 808 1078 980
rect 1110 808 1264 980
rect 1065 798 1264 808
rect -132 326 -111 798
rect 457 731 499 754
rect 457 691 458 731
rect 498 691 499 731
rect 457 668 499 691
rect 633 731 675 754
rect 633 691 634 731
rect 674 691 675 731
rect 633 668 675 691
rect 1243 326 1264 798
rect -132 299 147 326
rect -132 267 110 299
rect 142 267 147 299
rect -132 240 147 267
rect 457 303 499 326
rect 457 263 458 303
rect 498 263 499 303
rect 457 240 499 263
rect 633 303 675 326
rect 633 263 634 303
rect 674 263 675 303
rect 633 240 675 263
rect 985 299 1264 326
rect 985 267 990 299
rect 1022 267 1264 299
rect 985 240 1264 267
rect -132 196 -111 240
rect 1243 196 1264 240
rect -132 186 67 196
rect -132 14 22 186
rect 54 14 67 186
rect -132 4 67 14
rect 185 195 243 196
rect 185 5 194 195
rect 234 5 243 195
rect 185 4 243 5
rect 361 195 419 196
rect 361 5 370 195
rect 410 5 419 195
rect 361 4 419 5
rect 537 195 595 196
rect 537 5 546 195
rect 586 5 595 195
rect 537 4 595 5
rect 713 195 771 196
rect 713 5 722 195
rect 762 5 771 195
rect 713 4 771 5
rect 889 195 947 196
rect 889 5 898 195
rect 938 5 947 195
rect 889 4 947 5
rect 1065 186 1264 196
rect 1065 14 1078 186
rect 1110 14 1264 186
rect 1065 4 1264 14
rect -132 -285 -111 4
rect 281 -63 323 -40
rect 281 -103 282 -63
rect 322 -103 323 -63
rect 281 -126 323 -103
rect 809 -63 851 -40
rect 809 -103 810 -63
rect 850 -103 851 -63
rect 809 -126 851 -103
rect -193 -317 -111 -285
rect 1243 -285 1264 4
rect 1304 -285 1325 1279
rect 1243 -317 1325 -285
rect -193 -338 1325 -317
rect -193 -378 -79 -338
rect 1211 -378 1325 -338
rect -193 -399 1325 -378
<< via1 >>
rect -79 1368 1211 1372
rect -79 1336 1211 1368
rect -79 1332 1211 1336
rect -172 -285 -168 1279
rect -168 -285 -136 1279
rect -136 -285 -132 1279
rect 282 1093 322 1097
rect 282 1061 286 1093
rect 286 1061 318 1093
rect 318 1061 322 1093
rect 282 1057 322 1061
rect 810 1093 850 1097
rect 810 1061 814 1093
rect 814 1061 846 1093
rect 846 1061 850 1093
rect 810 1057 850 1061
rect 194 980 234 989
rect 194 808 198 980
rect 198 808 230 980
rect 230 808 234 980
rect 194 799 234 808
rect 370 980 410 989
rect 370 808 374 980
rect 374 808 406 980
rect 406 808 410 980
rect 370 799 410 808
rect 546 980 586 989
rect 546 808 550 980
rect 550 808 582 980
rect 582 808 586 980
rect 546 799 586 808
rect 722 980 762 989
rect 722 808 726 980
rect 726 808 758 980
rect 758 808 762 980
rect 722 799 762 808
rect 898 980 938 989
rect 898 808 902 980
rect 902 808 934 980
rect 934 808 938 980
rect 898 799 938 808
rect 458 727 498 731
rect 458 695 462 727
rect 462 695 494 727
rect 494 695 498 727
rect 458 691 498 695
rect 634 727 674 731
rect 634 695 638 727
rect 638 695 670 727
rect 670 695 674 727
rect 634 691 674 695
rect 458 299 498 303
rect 458 267 462 299
rect 462 267 494 299
rect 494 267 498 299
rect 458 263 498 267
rect 634 299 674 303
rect 634 267 638 299
rect 638 267 670 299
rect 670 267 674 299
rect 634 263 674 267
rect 194 186 234 195
rect 194 14 198 186
rect 198 14 230 186
rect 230 14 234 186
rect 194 5 234 14
rect 370 186 410 195
rect 370 14 374 186
rect 374 14 406 186
rect 406 14 410 186
rect 370 5 410 14
rect 546 186 586 195
rect 546 14 550 186
rect 550 14 582 186
rect 582 14 586 186
rect 546 5 586 14
rect 722 186 762 195
rect 722 14 726 186
rect 726 14 758 186
rect 758 14 762 186
rect 722 5 762 14
rect 898 186 938 195
rect 898 14 902 186
rect 902 14 934 186
rect 934 14 938 186
rect 898 5 938 14
rect 282 -67 322 -63
rect 282 -99 286 -67
rect 286 -99 318 -67
rect 318 -99 322 -67
rect 282 -103 322 -99
rect 810 -67 850 -63
rect 810 -99 814 -67
rect 814 -99 846 -67
rect 846 -99 850 -67
rect 810 -103 850 -99
rect 1264 -285 1268 1279
rect 1268 -285 1300 1279
rect 1300 -285 1304 1279
rect -79 -342 1211 -338
rect -79 -374 1211 -342
rect -79 -378 1211 -374
<< metal2 >>
rect -193 1372 1325 1393
rect -193 1332 -79 1372
rect 1211 1332 1325 1372
rect -193 1311 1325 1332
rect -193 1279 -111 1311
rect -193 -285 -172 1279
rect -132 -285 -111 1279
rect 1243 1279 1325 1311
rect 21 1221 30 1261
rect 70 1221 194 1261
rect 234 1221 898 1261
rect 938 1221 947 1261
rect 103 1139 112 1179
rect 152 1139 370 1179
rect 410 1139 722 1179
rect 762 1139 980 1179
rect 1020 1139 1029 1179
rect -61 1057 -52 1097
rect -12 1057 282 1097
rect 322 1057 810 1097
rect 850 1057 947 1097
rect 185 989 243 990
rect 185 799 194 989
rect 234 799 243 989
rect 185 798 243 799
rect 361 989 419 990
rect 361 799 370 989
rect 410 799 419 989
rect 361 798 419 799
rect 537 989 595 990
rect 537 799 546 989
rect 586 799 595 989
rect 537 798 595 799
rect 713 989 771 990
rect 713 799 722 989
rect 762 799 771 989
rect 713 798 771 799
rect 889 989 947 990
rect 889 799 898 989
rect 938 799 947 989
rect 889 798 947 799
rect 185 691 458 731
rect 498 691 634 731
rect 674 691 1144 731
rect 1184 691 1193 731
rect 103 609 112 649
rect 152 609 370 649
rect 410 609 722 649
rect 762 609 980 649
rect 1020 609 1029 649
rect 185 527 546 567
rect 586 527 1062 567
rect 1102 527 1111 567
rect 21 427 30 467
rect 70 427 546 467
rect 586 427 947 467
rect 103 345 112 385
rect 152 345 370 385
rect 410 345 722 385
rect 762 345 980 385
rect 1020 345 1029 385
rect -61 263 -52 303
rect -12 263 458 303
rect 498 263 634 303
rect 674 263 947 303
rect 185 195 243 196
rect 185 5 194 195
rect 234 5 243 195
rect 185 4 243 5
rect 361 195 419 196
rect 361 5 370 195
rect 410 5 419 195
rect 361 4 419 5
rect 537 195 595 196
rect 537 5 546 195
rect 586 5 595 195
rect 537 4 595 5
rect 713 195 771 196
rect 713 5 722 195
rect 762 5 771 195
rect 713 4 771 5
rect 889 195 947 196
rect 889 5 898 195
rect 938 5 947 195
rect 889 4 947 5
rect 185 -103 282 -63
rect 322 -103 810 -63
rect 850 -103 1144 -63
rect 1184 -103 1193 -63
rect 103 -185 112 -145
rect 152 -185 370 -145
rect 410 -185 722 -145
rect 762 -185 980 -145
rect 1020 -185 1029 -145
rect 185 -267 194 -227
rect 234 -267 898 -227
rect 938 -267 1062 -227
rect 1102 -267 1111 -227
rect -193 -317 -111 -285
rect 1243 -285 1264 1279
rect 1304 -285 1325 1279
rect 1243 -317 1325 -285
rect -193 -338 1325 -317
rect -193 -378 -79 -338
rect 1211 -378 1325 -338
rect -193 -399 1325 -378
<< via2 >>
rect 30 1221 70 1261
rect 194 1221 234 1261
rect 898 1221 938 1261
rect 112 1139 152 1179
rect 370 1139 410 1179
rect 722 1139 762 1179
rect 980 1139 1020 1179
rect -52 1057 -12 1097
rect 194 807 234 981
rect 370 807 410 981
rect 546 807 586 981
rect 722 807 762 981
rect 898 807 938 981
rect 1144 691 1184 731
rect 112 609 152 649
rect 370 609 410 649
rect 722 609 762 649
rect 980 609 1020 649
rect 546 527 586 567
rect 1062 527 1102 567
rect 30 427 70 467
rect 546 427 586 467
rect 112 345 152 385
rect 370 345 410 385
rect 722 345 762 385
rect 980 345 1020 385
rect -52 263 -12 303
rect 194 13 234 187
rect 370 13 410 187
rect 546 13 586 187
rect 722 13 762 187
rect 898 13 938 187
rect 1144 -103 1184 -63
rect 112 -185 152 -145
rect 370 -185 410 -145
rect 722 -185 762 -145
rect 980 -185 1020 -145
rect 194 -267 234 -227
rect 898 -267 938 -227
rect 1062 -267 1102 -227
<< metal3 >>
rect 30 1261 70 1270
rect -52 1097 -12 1106
rect -52 303 -12 1057
rect 30 467 70 1221
rect 194 1261 234 1270
rect 30 418 70 427
rect 112 1179 152 1188
rect 112 649 152 1139
rect 194 981 234 1221
rect 898 1261 938 1270
rect 194 798 234 807
rect 370 1179 410 1188
rect 370 981 410 1139
rect 722 1179 762 1188
rect -52 254 -12 263
rect 112 385 152 609
rect 370 649 410 807
rect 370 600 410 609
rect 546 981 586 990
rect 546 567 586 807
rect 722 981 762 1139
rect 722 649 762 807
rect 898 981 938 1221
rect 898 798 938 807
rect 980 1179 1020 1188
rect 722 600 762 609
rect 980 649 1020 1139
rect 546 518 586 527
rect 546 467 586 476
rect 112 -145 152 345
rect 370 385 410 394
rect 112 -194 152 -185
rect 194 187 234 196
rect 194 -227 234 13
rect 370 187 410 345
rect 370 -145 410 13
rect 546 187 586 427
rect 546 4 586 13
rect 722 385 762 394
rect 722 187 762 345
rect 980 385 1020 609
rect 1144 731 1184 740
rect 370 -194 410 -185
rect 722 -145 762 13
rect 722 -194 762 -185
rect 898 187 938 196
rect 194 -276 234 -267
rect 898 -227 938 13
rect 980 -145 1020 345
rect 980 -194 1020 -185
rect 1062 567 1102 576
rect 898 -276 938 -267
rect 1062 -227 1102 527
rect 1144 -63 1184 691
rect 1144 -112 1184 -103
rect 1062 -276 1102 -267
<< labels >>
rlabel metal2 21 1221 947 1261 0 DA
port 1 nsew
rlabel metal2 185 527 1111 567 0 DB
port 2 nsew
rlabel metal2 -61 1057 947 1097 0 GA
port 3 nsew
rlabel metal2 185 691 1193 731 0 GB
port 4 nsew
rlabel metal2 103 1139 1029 1179 0 S
port 5 nsew
rlabel metal2 -193 -399 1325 -317 0 B
port 6 nsew
<< properties >>
string FIXED_BBOX -193 -399 1325 1393
string generated_by tests/cases/make_check_cases.tcl
<< end >>
