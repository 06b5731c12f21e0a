magic
tech sky130A
magscale 1 2
timestamp 1798174003
<< checkpaint >>
rect -1653 -1849 3291 3571
<< nwell >>
rect -393 -589 2031 2311
<< pmos >>
rect 58 1322 158 1722
rect 216 1322 316 1722
rect 374 1322 474 1722
rect 532 1322 632 1722
rect 690 1322 790 1722
rect 848 1322 948 1722
rect 1006 1322 1106 1722
rect 1164 1322 1264 1722
rect 1322 1322 1422 1722
rect 1480 1322 1580 1722
rect 58 0 158 400
rect 216 0 316 400
rect 374 0 474 400
rect 532 0 632 400
rect 690 0 790 400
rect 848 0 948 400
rect 1006 0 1106 400
rect 1164 0 1264 400
rect 1322 0 1422 400
rect 1480 0 1580 400
<< pdiff >>
rect 0 1714 58 1722
rect 0 1330 12 1714
rect 46 1330 58 1714
rect 0 1322 58 1330
rect 158 1714 216 1722
rect 158 1330 170 1714
rect 204 1330 216 1714
rect 158 1322 216 1330
rect 316 1714 374 1722
rect 316 1330 328 1714
rect 362 1330 374 1714
rect 316 1322 374 1330
rect 474 1714 532 1722
rect 474 1330 486 1714
rect 520 1330 532 1714
rect 474 1322 532 1330
rect 632 1714 690 1722
rect 632 1330 644 1714
rect 678 1330 690 1714
rect 632 1322 690 1330
rect 790 1714 848 1722
rect 790 1330 802 1714
rect 836 1330 848 1714
rect 790 1322 848 1330
rect 948 1714 1006 1722
rect 948 1330 960 1714
rect 994 1330 1006 1714
rect 948 1322 1006 1330
rect 1106 1714 1164 1722
rect 1106 1330 1118 1714
rect 1152 1330 1164 1714
rect 1106 1322 1164 1330
rect 1264 1714 1322 1722
rect 1264 1330 1276 1714
rect 1310 1330 1322 1714
rect 1264 1322 1322 1330
rect 1422 1714 1480 1722
rect 1422 1330 1434 1714
rect 1468 1330 1480 1714
rect 1422 1322 1480 1330
rect 1580 1714 1638 1722
rect 1580 1330 1592 1714
rect 1626 1330 1638 1714
rect 1580 1322 1638 1330
rect 0 392 58 400
rect 0 8 12 392
rect 46 8 58 392
rect 0 0 58 8
rect 158 392 216 400
rect 158 8 170 392
rect 204 8 216 392
rect 158 0 216 8
rect 316 392 374 400
rect 316 8 328 392
rect 362 8 374 392
rect 316 0 374 8
rect 474 392 532 400
rect 474 8 486 392
rect 520 8 532 392
rect 474 0 532 8
rect 632 392 690 400
rect 632 8 644 392
rect 678 8 690 392
rect 632 0 690 8
rect 790 392 848 400
rect 790 8 802 392
rect 836 8 848 392
rect 790 0 848 8
rect 948 392 1006 400
rect 948 8 960 392
rect 994 8 1006 392
rect 948 0 1006 8
rect 1106 392 1164 400
rect 1106 8 1118 392
rect 1152 8 1164 392
rect 1106 0 1164 8
rect 1264 392 1322 400
rect 1264 8 1276 392
rect 1310 8 1322 392
rect 1264 0 1322 8
rect 1422 392 1480 400
rect 1422 8 1434 392
rect 1468 8 1480 392
rect 1422 0 1480 8
rect 1580 392 1638 400
rect 1580 8 1592 392
rect 1626 8 1638 392
rect 1580 0 1638 8
<< pdiffc >>
rect 12 1330 46 1714
rect 170 1330 204 1714
rect 328 1330 362 1714
rect 486 1330 520 1714
rect 644 1330 678 1714
rect 802 1330 836 1714
rect 960 1330 994 1714
rect 1118 1330 1152 1714
rect 1276 1330 1310 1714
rect 1434 1330 1468 1714
rect 1592 1330 1626 1714
rect 12 8 46 392
rect 170 8 204 392
rect 328 8 362 392
rect 486 8 520 392
rect 644 8 678 392
rect 802 8 836 392
rect 960 8 994 392
rect 1118 8 1152 392
rect 1276 8 1310 392
rect 1434 8 1468 392
rect 1592 8 1626 392
<< nsubdiff >>
rect -357 2256 1995 2275
rect -357 2222 -251 2256
rect 1889 2222 1995 2256
rect -357 2203 1995 2222
rect -357 2169 -285 2203
rect -357 -447 -338 2169
rect -304 -447 -285 2169
rect 1923 2169 1995 2203
rect -357 -481 -285 -447
rect 1923 -447 1942 2169
rect 1976 -447 1995 2169
rect 1923 -481 1995 -447
rect -357 -500 1995 -481
rect -357 -534 -251 -500
rect 1889 -534 1995 -500
rect -357 -553 1995 -534
<< nsubdiffcont >>
rect -251 2222 1889 2256
rect -338 -447 -304 2169
rect 1942 -447 1976 2169
rect -251 -534 1889 -500
<< poly >>
rect 848 1914 948 1930
rect 848 1880 881 1914
rect 915 1880 948 1914
rect 58 1814 158 1830
rect 58 1780 91 1814
rect 125 1780 158 1814
rect 58 1722 158 1780
rect 216 1814 316 1830
rect 216 1780 249 1814
rect 283 1780 316 1814
rect 216 1722 316 1780
rect 374 1814 474 1830
rect 374 1780 407 1814
rect 441 1780 474 1814
rect 374 1722 474 1780
rect 532 1722 632 1748
rect 690 1722 790 1748
rect 848 1722 948 1880
rect 1006 1914 1106 1930
rect 1006 1880 1039 1914
rect 1073 1880 1106 1914
rect 1006 1722 1106 1880
rect 1480 1814 1580 1830
rect 1480 1780 1513 1814
rect 1547 1780 1580 1814
rect 1164 1722 1264 1748
rect 1322 1722 1422 1748
rect 1480 1722 1580 1780
rect 58 1296 158 1322
rect 216 1296 316 1322
rect 374 1296 474 1322
rect 532 1264 632 1322
rect 532 1230 565 1264
rect 599 1230 632 1264
rect 532 1214 632 1230
rect 690 1264 790 1322
rect 848 1296 948 1322
rect 1006 1296 1106 1322
rect 690 1230 723 1264
rect 757 1230 790 1264
rect 690 1214 790 1230
rect 1164 1164 1264 1322
rect 1164 1130 1197 1164
rect 1231 1130 1264 1164
rect 1164 1114 1264 1130
rect 1322 1164 1422 1322
rect 1480 1296 1580 1322
rect 1322 1130 1355 1164
rect 1389 1130 1422 1164
rect 1322 1114 1422 1130
rect 532 592 632 608
rect 532 558 565 592
rect 599 558 632 592
rect 58 492 158 508
rect 58 458 91 492
rect 125 458 158 492
rect 58 400 158 458
rect 216 400 316 426
rect 374 400 474 426
rect 532 400 632 558
rect 690 592 790 608
rect 690 558 723 592
rect 757 558 790 592
rect 690 400 790 558
rect 1164 492 1264 508
rect 1164 458 1197 492
rect 1231 458 1264 492
rect 848 400 948 426
rect 1006 400 1106 426
rect 1164 400 1264 458
rect 1322 492 1422 508
rect 1322 458 1355 492
rect 1389 458 1422 492
rect 1322 400 1422 458
rect 1480 492 1580 508
rect 1480 458 1513 492
rect 1547 458 1580 492
rect 1480 400 1580 458
rect 58 -26 158 0
rect 216 -158 316 0
rect 216 -192 249 -158
rect 283 -192 316 -158
rect 216 -208 316 -192
rect 374 -158 474 0
rect 532 -26 632 0
rect 690 -26 790 0
rect 848 -58 948 0
rect 848 -92 881 -58
rect 915 -92 948 -58
rect 848 -108 948 -92
rect 1006 -58 1106 0
rect 1164 -26 1264 0
rect 1322 -26 1422 0
rect 1480 -26 1580 0
rect 1006 -92 1039 -58
rect 1073 -92 1106 -58
rect 1006 -108 1106 -92
rect 374 -192 407 -158
rect 441 -192 474 -158
rect 374 -208 474 -192
<< polycont >>
rect 881 1880 915 1914
rect 91 1780 125 1814
rect 249 1780 283 1814
rect 407 1780 441 1814
rect 1039 1880 1073 1914
rect 1513 1780 1547 1814
rect 565 1230 599 1264
rect 723 1230 757 1264
rect 1197 1130 1231 1164
rect 1355 1130 1389 1164
rect 565 558 599 592
rect 91 458 125 492
rect 723 558 757 592
rect 1197 458 1231 492
rect 1355 458 1389 492
rect 1513 458 1547 492
rect 249 -192 283 -158
rect 881 -92 915 -58
rect 1039 -92 1073 -58
rect 407 -192 441 -158
<< locali >>
rect -357 2256 1995 2275
rect -357 2222 -251 2256
rect 1889 2222 1995 2256
rect -357 2203 1995 2222
rect -357 2169 -285 2203
rect -357 -447 -338 2169
rect -304 1830 -285 2169
rect 1923 2169 1995 2203
rect 881 1914 915 1930
rect 881 1864 915 1880
rect 1039 1914 1073 1930
rect 1039 1864 1073 1880
rect 1923 1830 1942 2169
rect -304 1814 125 1830
rect -304 1780 91 1814
rect -304 1764 125 1780
rect 249 1814 283 1830
rect 249 1764 283 1780
rect 407 1814 441 1830
rect 407 1764 441 1780
rect 1513 1814 1942 1830
rect 1547 1780 1942 1814
rect 1513 1764 1942 1780
rect -304 1730 -285 1764
rect 1923 1730 1942 1764
rect -304 1714 46 1730
rect -304 1330 12 1714
rect -304 1314 46 1330
rect 170 1724 204 1730
rect 170 1314 204 1320
rect 328 1724 362 1730
rect 328 1314 362 1320
rect 486 1724 520 1730
rect 486 1314 520 1320
rect 644 1724 678 1730
rect 644 1314 678 1320
rect 802 1724 836 1730
rect 802 1314 836 1320
rect 960 1724 994 1730
rect 960 1314 994 1320
rect 1118 1724 1152 1730
rect 1118 1314 1152 1320
rect 1276 1724 1310 1730
rect 1276 1314 1310 1320
rect 1434 1724 1468 1730
rect 1434 1314 1468 1320
rect 1592 1714 1942 1730
rect 1626 1330 1942 1714
rect 1592 1314 1942 1330
rect -304 508 -285 1314
rect 565 1264 599 1280
rect 565 1214 599 1230
rect 723 1264 757 1280
rect 723 1214 757 1230
rect 1197 1164 1231 1180
rect 1197 1114 1231 1130
rect 1355 1164 1389 1180
rect 1355 1114 1389 1130
rect 565 592 599 608
rect 565 542 599 558
rect 723 592 757 608
rect 723 542 757 558
rect 1923 508 1942 1314
rect -304 492 125 508
rect -304 458 91 492
rect -304 442 125 458
rect 1197 492 1231 508
rect 1197 442 1231 458
rect 1355 492 1389 508
rect 1355 442 1389 458
rect 1513 492 1942 508
rect 1547 458 1942 492
rect 1513 442 1942 458
rect -304 408 -285 442
rect 1923 408 1942 442
rect -304 392 46 408
rect -304 8 12 392
rect -304 -8 46 8
rect 170 402 204 408
rect 170 -8 204 -2
rect 328 402 362 408
rect 328 -8 362 -2
rect 486 402 520 408
rect 486 -8 520 -2
rect 644 402 678 408
rect 644 -8 678 -2
rect 802 402 836 408
rect 802 -8 836 -2
rect 960 402 994 408
rect 960 -8 994 -2
rect 1118 402 1152 408
rect 1118 -8 1152 -2
rect 1276 402 1310 408
rect 1276 -8 1310 -2
rect 1434 402 1468 408
rect 1434 -8 1468 -2
rect 1592 392 1942 408
rect 1626 8 1942 392
rect 1592 -8 1942 8
rect -304 -447 -285 -8
rect 881 -58 915 -42
rect 881 -108 915 -92
rect 1039 -58 1073 -42
rect 1039 -108 1073 -92
rect 249 -158 283 -142
rect 249 -208 283 -192
rect 407 -158 441 -142
rect 407 -208 441 -192
rect -357 -481 -285 -447
rect 1923 -447 1942 -8
rect 1976 -447 1995 2169
rect 1923 -481 1995 -447
rect -357 -500 1995 -481
rect -357 -534 -251 -500
rect 1889 -534 1995 -500
rect -357 -553 1995 -534
<< viali >>
rect -251 2222 1889 2256
rect -338 -447 -304 2169
rect 881 1880 915 1914
rect 1039 1880 1073 1914
rect 249 1780 283 1814
rect 407 1780 441 1814
rect 170 1714 204 1724
rect 170 1330 204 1714
rect 170 1320 204 1330
rect 328 1714 362 1724
rect 328 1330 362 1714
rect 328 1320 362 1330
rect 486 1714 520 1724
rect 486 1330 520 1714
rect 486 1320 520 1330
rect 644 1714 678 1724
rect 644 1330 678 1714
rect 644 1320 678 1330
rect 802 1714 836 1724
rect 802 1330 836 1714
rect 802 1320 836 1330
rect 960 1714 994 1724
rect 960 1330 994 1714
rect 960 1320 994 1330
rect 1118 1714 1152 1724
rect 1118 1330 1152 1714
rect 1118 1320 1152 1330
rect 1276 1714 1310 1724
rect 1276 1330 1310 1714
rect 1276 1320 1310 1330
rect 1434 1714 1468 1724
rect 1434 1330 1468 1714
rect 1434 1320 1468 1330
rect 565 1230 599 1264
rect 723 1230 757 1264
rect 1197 1130 1231 1164
rect 1355 1130 1389 1164
rect 565 558 599 592
rect 723 558 757 592
rect 1197 458 1231 492
rect 1355 458 1389 492
rect 170 392 204 402
rect 170 8 204 392
rect 170 -2 204 8
rect 328 392 362 402
rect 328 8 362 392
rect 328 -2 362 8
rect 486 392 520 402
rect 486 8 520 392
rect 486 -2 520 8
rect 644 392 678 402
rect 644 8 678 392
rect 644 -2 678 8
rect 802 392 836 402
rect 802 8 836 392
rect 802 -2 836 8
rect 960 392 994 402
rect 960 8 994 392
rect 960 -2 994 8
rect 1118 392 1152 402
rect 1118 8 1152 392
rect 1118 -2 1152 8
rect 1276 392 1310 402
rect 1276 8 1310 392
rect 1276 -2 1310 8
rect 1434 392 1468 402
rect 1434 8 1468 392
rect 1434 -2 1468 8
rect 881 -92 915 -58
rect 1039 -92 1073 -58
rect 249 -192 283 -158
rect 407 -192 441 -158
rect 1942 -447 1976 2169
rect -251 -534 1889 -500
<< metal1 >>
rect -357 2256 1995 2275
rect -357 2222 -251 2256
rect 1889 2222 1995 2256
rect -357 2203 1995 2222
rect -357 2169 -285 2203
rect -357 -447 -338 2169
rect -304 -447 -285 2169
rect 1923 2169 1995 2203
rect -85 2111 -79 2163
rect -27 2111 951 2163
rect 1003 2111 1483 2163
rect -5 2031 1 2083
rect 53 2031 319 2083
rect 371 2031 1483 2083
rect 75 1951 81 2003
rect 133 1951 161 2003
rect 213 1951 477 2003
rect 529 1951 793 2003
rect 845 1951 1109 2003
rect 1161 1951 1425 2003
rect 1477 1951 1505 2003
rect 1557 1951 1563 2003
rect -245 1871 -239 1923
rect -187 1914 1483 1923
rect -187 1880 881 1914
rect 915 1880 1039 1914
rect 1073 1880 1483 1914
rect -187 1871 1483 1880
rect -165 1771 -159 1823
rect -107 1814 1483 1823
rect -107 1780 249 1814
rect 283 1780 407 1814
rect 441 1780 1483 1814
rect -107 1771 1483 1780
rect 158 1724 216 1730
rect 158 1320 161 1724
rect 213 1320 216 1724
rect 158 1314 216 1320
rect 316 1724 374 1730
rect 316 1320 319 1724
rect 371 1320 374 1724
rect 316 1314 374 1320
rect 474 1724 532 1730
rect 474 1320 477 1724
rect 529 1320 532 1724
rect 474 1314 532 1320
rect 632 1724 690 1730
rect 632 1320 635 1724
rect 687 1320 690 1724
rect 632 1314 690 1320
rect 790 1724 848 1730
rect 790 1320 793 1724
rect 845 1320 848 1724
rect 790 1314 848 1320
rect 948 1724 1006 1730
rect 948 1320 951 1724
rect 1003 1320 1006 1724
rect 948 1314 1006 1320
rect 1106 1724 1164 1730
rect 1106 1320 1109 1724
rect 1161 1320 1164 1724
rect 1106 1314 1164 1320
rect 1264 1724 1322 1730
rect 1264 1320 1267 1724
rect 1319 1320 1322 1724
rect 1264 1314 1322 1320
rect 1422 1724 1480 1730
rect 1422 1320 1425 1724
rect 1477 1320 1480 1724
rect 1422 1314 1480 1320
rect 155 1264 1745 1273
rect 155 1230 565 1264
rect 599 1230 723 1264
rect 757 1230 1745 1264
rect 155 1221 1745 1230
rect 1797 1221 1803 1273
rect 155 1164 1825 1173
rect 155 1130 1197 1164
rect 1231 1130 1355 1164
rect 1389 1130 1825 1164
rect 155 1121 1825 1130
rect 1877 1121 1883 1173
rect 75 1041 81 1093
rect 133 1041 161 1093
rect 213 1041 477 1093
rect 529 1041 793 1093
rect 845 1041 1109 1093
rect 1161 1041 1425 1093
rect 1477 1041 1505 1093
rect 1557 1041 1563 1093
rect 155 961 635 1013
rect 687 961 1585 1013
rect 1637 961 1643 1013
rect 155 881 1267 933
rect 1319 881 1665 933
rect 1717 881 1723 933
rect -85 789 -79 841
rect -27 789 635 841
rect 687 789 1483 841
rect -5 709 1 761
rect 53 709 1267 761
rect 1319 709 1483 761
rect 75 629 81 681
rect 133 629 161 681
rect 213 629 477 681
rect 529 629 793 681
rect 845 629 1109 681
rect 1161 629 1425 681
rect 1477 629 1505 681
rect 1557 629 1563 681
rect -245 549 -239 601
rect -187 592 1483 601
rect -187 558 565 592
rect 599 558 723 592
rect 757 558 1483 592
rect -187 549 1483 558
rect -165 449 -159 501
rect -107 492 1483 501
rect -107 458 1197 492
rect 1231 458 1355 492
rect 1389 458 1483 492
rect -107 449 1483 458
rect 158 402 216 408
rect 158 -2 161 402
rect 213 -2 216 402
rect 158 -8 216 -2
rect 316 402 374 408
rect 316 -2 319 402
rect 371 -2 374 402
rect 316 -8 374 -2
rect 474 402 532 408
rect 474 -2 477 402
rect 529 -2 532 402
rect 474 -8 532 -2
rect 632 402 690 408
rect 632 -2 635 402
rect 687 -2 690 402
rect 632 -8 690 -2
rect 790 402 848 408
rect 790 -2 793 402
rect 845 -2 848 402
rect 790 -8 848 -2
rect 948 402 1006 408
rect 948 -2 951 402
rect 1003 -2 1006 402
rect 948 -8 1006 -2
rect 1106 402 1164 408
rect 1106 -2 1109 402
rect 1161 -2 1164 402
rect 1106 -8 1164 -2
rect 1264 402 1322 408
rect 1264 -2 1267 402
rect 1319 -2 1322 402
rect 1264 -8 1322 -2
rect 1422 402 1480 408
rect 1422 -2 1425 402
rect 1477 -2 1480 402
rect 1422 -8 1480 -2
rect 155 -58 1745 -49
rect 155 -92 881 -58
rect 915 -92 1039 -58
rect 1073 -92 1745 -58
rect 155 -101 1745 -92
rect 1797 -101 1803 -49
rect 155 -158 1825 -149
rect 155 -192 249 -158
rect 283 -192 407 -158
rect 441 -192 1825 -158
rect 155 -201 1825 -192
rect 1877 -201 1883 -149
rect 75 -281 81 -229
rect 133 -281 161 -229
rect 213 -281 477 -229
rect 529 -281 793 -229
rect 845 -281 1109 -229
rect 1161 -281 1425 -229
rect 1477 -281 1505 -229
rect 1557 -281 1563 -229
rect 155 -361 951 -309
rect 1003 -361 1585 -309
rect 1637 -361 1643 -309
rect 155 -441 319 -389
rect 371 -441 1665 -389
rect 1717 -441 1723 -389
rect -357 -481 -285 -447
rect 1923 -447 1942 2169
rect 1976 -447 1995 2169
rect 1923 -481 1995 -447
rect -357 -500 1995 -481
rect -357 -534 -251 -500
rect 1889 -534 1995 -500
rect -357 -553 1995 -534
<< via1 >>
rect -79 2111 -27 2163
rect 951 2111 1003 2163
rect 1 2031 53 2083
rect 319 2031 371 2083
rect 81 1951 133 2003
rect 161 1951 213 2003
rect 477 1951 529 2003
rect 793 1951 845 2003
rect 1109 1951 1161 2003
rect 1425 1951 1477 2003
rect 1505 1951 1557 2003
rect -239 1871 -187 1923
rect -159 1771 -107 1823
rect 161 1320 170 1724
rect 170 1320 204 1724
rect 204 1320 213 1724
rect 319 1320 328 1724
rect 328 1320 362 1724
rect 362 1320 371 1724
rect 477 1320 486 1724
rect 486 1320 520 1724
rect 520 1320 529 1724
rect 635 1320 644 1724
rect 644 1320 678 1724
rect 678 1320 687 1724
rect 793 1320 802 1724
rect 802 1320 836 1724
rect 836 1320 845 1724
rect 951 1320 960 1724
rect 960 1320 994 1724
rect 994 1320 1003 1724
rect 1109 1320 1118 1724
rect 1118 1320 1152 1724
rect 1152 1320 1161 1724
rect 1267 1320 1276 1724
rect 1276 1320 1310 1724
rect 1310 1320 1319 1724
rect 1425 1320 1434 1724
rect 1434 1320 1468 1724
rect 1468 1320 1477 1724
rect 1745 1221 1797 1273
rect 1825 1121 1877 1173
rect 81 1041 133 1093
rect 161 1041 213 1093
rect 477 1041 529 1093
rect 793 1041 845 1093
rect 1109 1041 1161 1093
rect 1425 1041 1477 1093
rect 1505 1041 1557 1093
rect 635 961 687 1013
rect 1585 961 1637 1013
rect 1267 881 1319 933
rect 1665 881 1717 933
rect -79 789 -27 841
rect 635 789 687 841
rect 1 709 53 761
rect 1267 709 1319 761
rect 81 629 133 681
rect 161 629 213 681
rect 477 629 529 681
rect 793 629 845 681
rect 1109 629 1161 681
rect 1425 629 1477 681
rect 1505 629 1557 681
rect -239 549 -187 601
rect -159 449 -107 501
rect 161 -2 170 402
rect 170 -2 204 402
rect 204 -2 213 402
rect 319 -2 328 402
rect 328 -2 362 402
rect 362 -2 371 402
rect 477 -2 486 402
rect 486 -2 520 402
rect 520 -2 529 402
rect 635 -2 644 402
rect 644 -2 678 402
rect 678 -2 687 402
rect 793 -2 802 402
rect 802 -2 836 402
rect 836 -2 845 402
rect 951 -2 960 402
rect 960 -2 994 402
rect 994 -2 1003 402
rect 1109 -2 1118 402
rect 1118 -2 1152 402
rect 1152 -2 1161 402
rect 1267 -2 1276 402
rect 1276 -2 1310 402
rect 1310 -2 1319 402
rect 1425 -2 1434 402
rect 1434 -2 1468 402
rect 1468 -2 1477 402
rect 1745 -101 1797 -49
rect 1825 -201 1877 -149
rect 81 -281 133 -229
rect 161 -281 213 -229
rect 477 -281 529 -229
rect 793 -281 845 -229
rect 1109 -281 1161 -229
rect 1425 -281 1477 -229
rect 1505 -281 1557 -229
rect 951 -361 1003 -309
rect 1585 -361 1637 -309
rect 319 -441 371 -389
rect 1665 -441 1717 -389
<< metal2 >>
rect -79 2163 -27 2169
rect -239 1923 -187 1929
rect -239 601 -187 1871
rect -239 543 -187 549
rect -159 1823 -107 1829
rect -159 501 -107 1771
rect -79 841 -27 2111
rect 951 2163 1003 2169
rect -79 783 -27 789
rect 1 2083 53 2089
rect 1 761 53 2031
rect 319 2083 371 2089
rect 1 703 53 709
rect 81 2003 133 2009
rect 81 1093 133 1951
rect -159 443 -107 449
rect 81 681 133 1041
rect 161 2003 213 2009
rect 161 1724 213 1951
rect 161 1093 213 1320
rect 319 1724 371 2031
rect 319 1314 371 1320
rect 477 2003 529 2009
rect 477 1724 529 1951
rect 793 2003 845 2009
rect 161 1035 213 1041
rect 477 1093 529 1320
rect 477 1035 529 1041
rect 635 1724 687 1730
rect 635 1013 687 1320
rect 793 1724 845 1951
rect 793 1093 845 1320
rect 951 1724 1003 2111
rect 951 1314 1003 1320
rect 1109 2003 1161 2009
rect 1109 1724 1161 1951
rect 1425 2003 1477 2009
rect 793 1035 845 1041
rect 1109 1093 1161 1320
rect 1109 1035 1161 1041
rect 1267 1724 1319 1730
rect 635 955 687 961
rect 1267 933 1319 1320
rect 1425 1724 1477 1951
rect 1425 1093 1477 1320
rect 1425 1035 1477 1041
rect 1505 2003 1557 2009
rect 1505 1093 1557 1951
rect 1267 875 1319 881
rect 635 841 687 847
rect 81 -229 133 629
rect 81 -287 133 -281
rect 161 681 213 687
rect 161 402 213 629
rect 477 681 529 687
rect 161 -229 213 -2
rect 161 -287 213 -281
rect 319 402 371 408
rect 319 -389 371 -2
rect 477 402 529 629
rect 477 -229 529 -2
rect 635 402 687 789
rect 1267 761 1319 767
rect 635 -8 687 -2
rect 793 681 845 687
rect 793 402 845 629
rect 1109 681 1161 687
rect 477 -287 529 -281
rect 793 -229 845 -2
rect 793 -287 845 -281
rect 951 402 1003 408
rect 951 -309 1003 -2
rect 1109 402 1161 629
rect 1109 -229 1161 -2
rect 1267 402 1319 709
rect 1267 -8 1319 -2
rect 1425 681 1477 687
rect 1425 402 1477 629
rect 1109 -287 1161 -281
rect 1425 -229 1477 -2
rect 1425 -287 1477 -281
rect 1505 681 1557 1041
rect 1745 1273 1797 1279
rect 1505 -229 1557 629
rect 1505 -287 1557 -281
rect 1585 1013 1637 1019
rect 951 -367 1003 -361
rect 1585 -309 1637 961
rect 1585 -367 1637 -361
rect 1665 933 1717 939
rect 319 -447 371 -441
rect 1665 -389 1717 881
rect 1745 -49 1797 1221
rect 1745 -107 1797 -101
rect 1825 1173 1877 1179
rect 1825 -149 1877 1121
rect 1825 -207 1877 -201
rect 1665 -447 1717 -441
<< labels >>
rlabel metal1 -5 2031 1483 2083 0 DA
port 1 nsew
rlabel metal1 155 961 1643 1013 0 DB
port 2 nsew
rlabel metal1 -85 2111 1483 2163 0 DC
port 3 nsew
rlabel metal1 155 881 1723 933 0 DD
port 4 nsew
rlabel metal1 -165 1771 1483 1823 0 GA
port 5 nsew
rlabel metal1 155 1221 1803 1273 0 GB
port 6 nsew
rlabel metal1 -245 1871 1483 1923 0 GC
port 7 nsew
rlabel metal1 155 1121 1883 1173 0 GD
port 8 nsew
rlabel metal1 75 1951 1563 2003 0 S
port 9 nsew
rlabel metal1 -357 -553 1995 -481 0 B
port 10 nsew
<< properties >>
string FIXED_BBOX -357 -553 1995 2275
string generated_by tests/cases/make_check_cases.tcl
<< end >>
