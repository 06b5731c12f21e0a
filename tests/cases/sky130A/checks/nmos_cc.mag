magic
tech sky130A
magscale 1 2
timestamp 1798174002
<< checkpaint >>
rect -1457 -1633 2463 2595
<< nmos >>
rect 58 762 158 962
rect 216 762 316 962
rect 374 762 474 962
rect 532 762 632 962
rect 690 762 790 962
rect 848 762 948 962
rect 58 0 158 200
rect 216 0 316 200
rect 374 0 474 200
rect 532 0 632 200
rect 690 0 790 200
rect 848 0 948 200
<< ndiff >>
rect 0 954 58 962
rect 0 770 12 954
rect 46 770 58 954
rect 0 762 58 770
rect 158 954 216 962
rect 158 770 170 954
rect 204 770 216 954
rect 158 762 216 770
rect 316 954 374 962
rect 316 770 328 954
rect 362 770 374 954
rect 316 762 374 770
rect 474 954 532 962
rect 474 770 486 954
rect 520 770 532 954
rect 474 762 532 770
rect 632 954 690 962
rect 632 770 644 954
rect 678 770 690 954
rect 632 762 690 770
rect 790 954 848 962
rect 790 770 802 954
rect 836 770 848 954
rect 790 762 848 770
rect 948 954 1006 962
rect 948 770 960 954
rect 994 770 1006 954
rect 948 762 1006 770
rect 0 192 58 200
rect 0 8 12 192
rect 46 8 58 192
rect 0 0 58 8
rect 158 192 216 200
rect 158 8 170 192
rect 204 8 216 192
rect 158 0 216 8
rect 316 192 374 200
rect 316 8 328 192
rect 362 8 374 192
rect 316 0 374 8
rect 474 192 532 200
rect 474 8 486 192
rect 520 8 532 192
rect 474 0 532 8
rect 632 192 690 200
rect 632 8 644 192
rect 678 8 690 192
rect 632 0 690 8
rect 790 192 848 200
rect 790 8 802 192
rect 836 8 848 192
rect 790 0 848 8
rect 948 192 1006 200
rect 948 8 960 192
rect 994 8 1006 192
rect 948 0 1006 8
<< ndiffc >>
rect 12 770 46 954
rect 170 770 204 954
rect 328 770 362 954
rect 486 770 520 954
rect 644 770 678 954
rect 802 770 836 954
rect 960 770 994 954
rect 12 8 46 192
rect 170 8 204 192
rect 328 8 362 192
rect 486 8 520 192
rect 644 8 678 192
rect 802 8 836 192
rect 960 8 994 192
<< psubdiff >>
rect -197 1316 1203 1335
rect -197 1282 -91 1316
rect 1097 1282 1203 1316
rect -197 1263 1203 1282
rect -197 1229 -125 1263
rect -197 -267 -178 1229
rect -144 -267 -125 1229
rect 1131 1229 1203 1263
rect -197 -301 -125 -267
rect 1131 -267 1150 1229
rect 1184 -267 1203 1229
rect 1131 -301 1203 -267
rect -197 -320 1203 -301
rect -197 -354 -91 -320
rect 1097 -354 1203 -320
rect -197 -373 1203 -354
<< psubdiffcont >>
rect -91 1282 1097 1316
rect -178 -267 -144 1229
rect 1150 -267 1184 1229
rect -91 -354 1097 -320
<< poly >>
rect 58 1054 158 1070
rect 58 1020 91 1054
rect 125 1020 158 1054
rect 58 962 158 1020
rect 216 1054 316 1070
rect 216 1020 249 1054
rect 283 1020 316 1054
rect 216 962 316 1020
rect 690 1054 790 1070
rect 690 1020 723 1054
rect 757 1020 790 1054
rect 374 962 474 988
rect 532 962 632 988
rect 690 962 790 1020
rect 848 1054 948 1070
rect 848 1020 881 1054
rect 915 1020 948 1054
rect 848 962 948 1020
rect 58 736 158 762
rect 216 736 316 762
rect 374 704 474 762
rect 374 670 407 704
rect 441 670 474 704
rect 374 654 474 670
rect 532 704 632 762
rect 690 736 790 762
rect 848 736 948 762
rect 532 670 565 704
rect 599 670 632 704
rect 532 654 632 670
rect 58 292 158 308
rect 58 258 91 292
rect 125 258 158 292
rect 58 200 158 258
rect 374 292 474 308
rect 374 258 407 292
rect 441 258 474 292
rect 216 200 316 226
rect 374 200 474 258
rect 532 292 632 308
rect 532 258 565 292
rect 599 258 632 292
rect 532 200 632 258
rect 848 292 948 308
rect 848 258 881 292
rect 915 258 948 292
rect 690 200 790 226
rect 848 200 948 258
rect 58 -26 158 0
rect 216 -58 316 0
rect 374 -26 474 0
rect 532 -26 632 0
rect 216 -92 249 -58
rect 283 -92 316 -58
rect 216 -108 316 -92
rect 690 -58 790 0
rect 848 -26 948 0
rect 690 -92 723 -58
rect 757 -92 790 -58
rect 690 -108 790 -92
<< polycont >>
rect 91 1020 125 1054
rect 249 1020 283 1054
rect 723 1020 757 1054
rect 881 1020 915 1054
rect 407 670 441 704
rect 565 670 599 704
rect 91 258 125 292
rect 407 258 441 292
rect 565 258 599 292
rect 881 258 915 292
rect 249 -92 283 -58
rect 723 -92 757 -58
<< locali >>
rect -197 1316 1203 1335
rect -197 1282 -91 1316
rect 1097 1282 1203 1316
rect -197 1263 1203 1282
rect -197 1229 -125 1263
rect -197 -267 -178 1229
rect -144 1070 -125 1229
rect 1131 1229 1203 1263
rect 1131 1070 1150 1229
rect -144 1054 125 1070
rect -144 1020 91 1054
rect -144 1004 125 1020
rect 249 1054 283 1070
rect 249 1004 283 1020
rect 723 1054 757 1070
rect 723 1004 757 1020
rect 881 1054 1150 1070
rect 915 1020 1150 1054
rect 881 1004 1150 1020
rect -144 970 -125 1004
rect 1131 970 1150 1004
rect -144 954 46 970
rect -144 770 12 954
rect -144 754 46 770
rect 170 964 204 970
rect 170 754 204 760
rect 328 964 362 970
rect 328 754 362 760
rect 486 964 520 970
rect 486 754 520 760
rect 644 964 678 970
rect 644 754 678 760
rect 802 964 836 970
rect 802 754 836 760
rect 960 954 1150 970
rect 994 770 1150 954
rect 960 754 1150 770
rect -144 308 -125 754
rect 407 704 441 720
rect 407 654 441 670
rect 565 704 599 720
rect 565 654 599 670
rect 1131 308 1150 754
rect -144 292 125 308
rect -144 258 91 292
rect -144 242 125 258
rect 407 292 441 308
rect 407 242 441 258
rect 565 292 599 308
rect 565 242 599 258
rect 881 292 1150 308
rect 915 258 1150 292
rect 881 242 1150 258
rect -144 208 -125 242
rect 1131 208 1150 242
rect -144 192 46 208
rect -144 8 12 192
rect -144 -8 46 8
rect 170 202 204 208
rect 170 -8 204 -2
rect 328 202 362 208
rect 328 -8 362 -2
rect 486 202 520 208
rect 486 -8 520 -2
rect 644 202 678 208
rect 644 -8 678 -2
rect 802 202 836 208
rect 802 -8 836 -2
rect 960 192 1150 208
rect 994 8 1150 192
rect 960 -8 1150 8
rect -144 -267 -125 -8
rect 249 -58 283 -42
rect 249 -108 283 -92
rect 723 -58 757 -42
rect 723 -108 757 -92
rect -197 -301 -125 -267
rect 1131 -267 1150 -8
rect 1184 -267 1203 1229
rect 1131 -301 1203 -267
rect -197 -320 1203 -301
rect -197 -354 -91 -320
rect 1097 -354 1203 -320
rect -197 -373 1203 -354
<< viali >>
rect -91 1282 1097 1316
rect -178 -267 -144 1229
rect 249 1020 283 1054
rect 723 1020 757 1054
rect 170 954 204 964
rect 170 770 204 954
rect 170 760 204 770
rect 328 954 362 964
rect 328 770 362 954
rect 328 760 362 770
rect 486 954 520 964
rect 486 770 520 954
rect 486 760 520 770
rect 644 954 678 964
rect 644 770 678 954
rect 644 760 678 770
rect 802 954 836 964
rect 802 770 836 954
rect 802 760 836 770
rect 407 670 441 704
rect 565 670 599 704
rect 407 258 441 292
rect 565 258 599 292
rect 170 192 204 202
rect 170 8 204 192
rect 170 -2 204 8
rect 328 192 362 202
rect 328 8 362 192
rect 328 -2 362 8
rect 486 192 520 202
rect 486 8 520 192
rect 486 -2 520 8
rect 644 192 678 202
rect 644 8 678 192
rect 644 -2 678 8
rect 802 192 836 202
rect 802 8 836 192
rect 802 -2 836 8
rect 249 -92 283 -58
rect 723 -92 757 -58
rect 1150 -267 1184 1229
rect -91 -354 1097 -320
<< metal1 >>
rect -197 1316 1203 1335
rect -197 1282 -91 1316
rect 1097 1282 1203 1316
rect -197 1263 1203 1282
rect -197 1229 -125 1263
rect -197 -267 -178 1229
rect -144 -267 -125 1229
rect 1131 1229 1203 1263
rect -5 1171 1 1223
rect 53 1171 161 1223
rect 213 1171 793 1223
rect 845 1171 851 1223
rect 75 1091 81 1143
rect 133 1091 319 1143
rect 371 1091 635 1143
rect 687 1091 873 1143
rect 925 1091 931 1143
rect -85 1011 -79 1063
rect -27 1054 851 1063
rect -27 1020 249 1054
rect 283 1020 723 1054
rect 757 1020 851 1054
rect -27 1011 851 1020
rect 158 964 216 970
rect 158 760 161 964
rect 213 760 216 964
rect 158 754 216 760
rect 316 964 374 970
rect 316 760 319 964
rect 371 760 374 964
rect 316 754 374 760
rect 474 964 532 970
rect 474 760 477 964
rect 529 760 532 964
rect 474 754 532 760
rect 632 964 690 970
rect 632 760 635 964
rect 687 760 690 964
rect 632 754 690 760
rect 790 964 848 970
rect 790 760 793 964
rect 845 760 848 964
rect 790 754 848 760
rect 155 704 1033 713
rect 155 670 407 704
rect 441 670 565 704
rect 599 670 1033 704
rect 155 661 1033 670
rect 1085 661 1091 713
rect 75 581 81 633
rect 133 581 319 633
rect 371 581 635 633
rect 687 581 873 633
rect 925 581 931 633
rect 155 501 477 553
rect 529 501 953 553
rect 1005 501 1011 553
rect -5 409 1 461
rect 53 409 477 461
rect 529 409 851 461
rect 75 329 81 381
rect 133 329 319 381
rect 371 329 635 381
rect 687 329 873 381
rect 925 329 931 381
rect -85 249 -79 301
rect -27 292 851 301
rect -27 258 407 292
rect 441 258 565 292
rect 599 258 851 292
rect -27 249 851 258
rect 158 202 216 208
rect 158 -2 161 202
rect 213 -2 216 202
rect 158 -8 216 -2
rect 316 202 374 208
rect 316 -2 319 202
rect 371 -2 374 202
rect 316 -8 374 -2
rect 474 202 532 208
rect 474 -2 477 202
rect 529 -2 532 202
rect 474 -8 532 -2
rect 632 202 690 208
rect 632 -2 635 202
rect 687 -2 690 202
rect 632 -8 690 -2
rect 790 202 848 208
rect 790 -2 793 202
rect 845 -2 848 202
rect 790 -8 848 -2
rect 155 -58 1033 -49
rect 155 -92 249 -58
rect 283 -92 723 -58
rect 757 -92 1033 -58
rect 155 -101 1033 -92
rect 1085 -101 1091 -49
rect 75 -181 81 -129
rect 133 -181 319 -129
rect 371 -181 635 -129
rect 687 -181 873 -129
rect 925 -181 931 -129
rect 155 -261 161 -209
rect 213 -261 793 -209
rect 845 -261 953 -209
rect 1005 -261 1011 -209
rect -197 -301 -125 -267
rect 1131 -267 1150 1229
rect 1184 -267 1203 1229
rect 1131 -301 1203 -267
rect -197 -320 1203 -301
rect -197 -354 -91 -320
rect 1097 -354 1203 -320
rect -197 -373 1203 -354
<< via1 >>
rect 1 1171 53 1223
rect 161 1171 213 1223
rect 793 1171 845 1223
rect 81 1091 133 1143
rect 319 1091 371 1143
rect 635 1091 687 1143
rect 873 1091 925 1143
rect -79 1011 -27 1063
rect 161 760 170 964
rect 170 760 204 964
rect 204 760 213 964
rect 319 760 328 964
rect 328 760 362 964
rect 362 760 371 964
rect 477 760 486 964
rect 486 760 520 964
rect 520 760 529 964
rect 635 760 644 964
rect 644 760 678 964
rect 678 760 687 964
rect 793 760 802 964
rect 802 760 836 964
rect 836 760 845 964
rect 1033 661 1085 713
rect 81 581 133 633
rect 319 581 371 633
rect 635 581 687 633
rect 873 581 925 633
rect 477 501 529 553
rect 953 501 1005 553
rect 1 409 53 461
rect 477 409 529 461
rect 81 329 133 381
rect 319 329 371 381
rect 635 329 687 381
rect 873 329 925 381
rect -79 249 -27 301
rect 161 -2 170 202
rect 170 -2 204 202
rect 204 -2 213 202
rect 319 -2 328 202
rect 328 -2 362 202
rect 362 -2 371 202
rect 477 -2 486 202
rect 486 -2 520 202
rect 520 -2 529 202
rect 635 -2 644 202
rect 644 -2 678 202
rect 678 -2 687 202
rect 793 -2 802 202
rect 802 -2 836 202
rect 836 -2 845 202
rect 1033 -101 1085 -49
rect 81 -181 133 -129
rect 319 -181 371 -129
rect 635 -181 687 -129
rect 873 -181 925 -129
rect 161 -261 213 -209
rect 793 -261 845 -209
rect 953 -261 1005 -209
<< metal2 >>
rect 1 1223 53 1229
rect -79 1063 -27 1069
rect -79 301 -27 1011
rect 1 461 53 1171
rect 161 1223 213 1229
rect 1 403 53 409
rect 81 1143 133 1149
rect 81 633 133 1091
rect 161 964 213 1171
rect 793 1223 845 1229
rect 161 754 213 760
rect 319 1143 371 1149
rect 319 964 371 1091
rect 635 1143 687 1149
rect -79 243 -27 249
rect 81 381 133 581
rect 319 633 371 760
rect 319 575 371 581
rect 477 964 529 970
rect 477 553 529 760
rect 635 964 687 1091
rect 635 633 687 760
rect 793 964 845 1171
rect 793 754 845 760
rect 873 1143 925 1149
rect 635 575 687 581
rect 873 633 925 1091
rect 477 495 529 501
rect 477 461 529 467
rect 81 -129 133 329
rect 319 381 371 387
rect 81 -187 133 -181
rect 161 202 213 208
rect 161 -209 213 -2
rect 319 202 371 329
rect 319 -129 371 -2
rect 477 202 529 409
rect 477 -8 529 -2
rect 635 381 687 387
rect 635 202 687 329
rect 873 381 925 581
rect 1033 713 1085 719
rect 319 -187 371 -181
rect 635 -129 687 -2
rect 635 -187 687 -181
rect 793 202 845 208
rect 161 -267 213 -261
rect 793 -209 845 -2
rect 873 -129 925 329
rect 873 -187 925 -181
rect 953 553 1005 559
rect 793 -267 845 -261
rect 953 -209 1005 501
rect 1033 -49 1085 661
rect 1033 -107 1085 -101
rect 953 -267 1005 -261
<< labels >>
rlabel metal1 -5 1171 851 1223 0 DA
port 1 nsew
rlabel metal1 155 501 1011 553 0 DB
port 2 nsew
rlabel metal1 -85 1011 851 1063 0 GA
port 3 nsew
rlabel metal1 155 661 1091 713 0 GB
port 4 nsew
rlabel metal1 75 1091 931 1143 0 S
port 5 nsew
rlabel metal1 -197 -373 1203 -301 0 B
port 6 nsew
<< properties >>
string FIXED_BBOX -197 -373 1203 1335
string generated_by tests/cases/make_check_cases.tcl
<< end >>
