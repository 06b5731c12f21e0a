magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798174004
<< checkpaint >>
rect -2132 -2399 3264 2799
<< nmos >>
rect 76 0 176 400
rect 252 0 352 400
rect 428 0 528 400
rect 604 0 704 400
rect 780 0 880 400
<< ndiff >>
rect 0 386 76 400
rect 0 14 22 386
rect 54 14 76 386
rect 0 0 76 14
rect 176 386 252 400
rect 176 14 198 386
rect 230 14 252 386
rect 176 0 252 14
rect 352 386 428 400
rect 352 14 374 386
rect 406 14 428 386
rect 352 0 428 14
rect 528 386 604 400
rect 528 14 550 386
rect 582 14 604 386
rect 528 0 604 14
rect 704 386 780 400
rect 704 14 726 386
rect 758 14 780 386
rect 704 0 780 14
rect 880 386 956 400
rect 880 14 902 386
rect 934 14 956 386
rect 880 0 956 14
rect 1056 386 1132 400
rect 1056 14 1078 386
rect 1110 14 1132 386
rect 1056 0 1132 14
<< ndiffc >>
rect 22 14 54 386
rect 198 14 230 386
rect 374 14 406 386
rect 550 14 582 386
rect 726 14 758 386
rect 902 14 934 386
rect 1078 14 1110 386
<< psubdiff >>
rect -132 774 1264 799
rect -132 742 -18 774
rect 1150 742 1264 774
rect -132 717 1264 742
rect -132 685 -50 717
rect -132 -285 -107 685
rect -75 -285 -50 685
rect 1182 685 1264 717
rect -132 -317 -50 -285
rect 1182 -285 1207 685
rect 1239 -285 1264 685
rect 1182 -317 1264 -285
rect -132 -342 1264 -317
rect -132 -374 -18 -342
rect 1150 -374 1264 -342
rect -132 -399 1264 -374
<< psubdiffcont >>
rect -18 742 1150 774
rect -107 -285 -75 685
rect 1207 -285 1239 685
rect -18 -374 1150 -342
<< poly >>
rect 76 499 176 513
rect 76 467 110 499
rect 142 467 176 499
rect 76 400 176 467
rect 252 499 352 513
rect 252 467 286 499
rect 318 467 352 499
rect 252 400 352 467
rect 780 499 880 513
rect 780 467 814 499
rect 846 467 880 499
rect 428 400 528 436
rect 604 400 704 436
rect 780 400 880 467
rect 956 499 1056 513
rect 956 467 990 499
rect 1022 467 1056 499
rect 956 400 1056 467
rect 76 -36 176 0
rect 252 -36 352 0
rect 428 -67 528 0
rect 428 -99 462 -67
rect 494 -99 528 -67
rect 428 -113 528 -99
rect 604 -67 704 0
rect 780 -36 880 0
rect 956 -36 1056 0
rect 604 -99 638 -67
rect 670 -99 704 -67
rect 604 -113 704 -99
<< polycont >>
rect 110 467 142 499
rect 286 467 318 499
rect 814 467 846 499
rect 990 467 1022 499
rect 462 -99 494 -67
rect 638 -99 670 -67
<< metal1 >>
rect -132 778 1264 799
rect -132 738 -18 778
rect 1150 738 1264 778
rect -132 717 1264 738
rect -132 685 -50 717
rect -132 -285 -111 685
rect -71 526 -50 685
rect 1182 685 1264 717
rect 1182 526 1203 685
rect -71 499 147 526
rect -71 467 110 499
rect 142 467 147 499
rect -71 440 147 467
rect 281 503 323 526
rect 281 463 282 503
rect 322 463 323 503
rect 281 440 323 463
rect 809 503 851 526
rect 809 463 810 503
rect 850 463 851 503
rect 809 440 851 463
rect 985 499 1203 526
rect 985 467 990 499
rect 1022 467 1203 499
rect 985 440 1203 467
rect -71 396 -50 440
rect 1182 396 1203 440
rect -71 386 67 396
rect -71 14 22 386
rect 54 14 67 386
rect -71 4 67 14
rect 185 395 243 396
rect 185 5 194 395
rect 234 5 243 395
rect 185 4 243 5
rect 361 395 419 396
rect 361 5 370 395
rect 410 5 419 395
rect 361 4 419 5
rect 537 395 595 396
rect 537 5 546 395
rect 586 5 595 395
rect 537 4 595 5
rect 713 395 771 396
rect 713 5 722 395
rect 762 5 771 395
rect 713 4 771 5
rect 889 395 947 396
rect 889 5 898 395
rect 938 5 947 395
rect 889 4 947 5
rect 1065 386 1203 396
rect 1065 14 1078 386
rect 1110 14 1203 386
rect 1065 4 1203 14
rect -71 -285 -50 4
rect 457 -63 499 -40
rect 457 -103 458 -63
rect 498 -103 499 -63
rect 457 -126 499 -103
rect 633 -63 675 -40
rect 633 -103 634 -63
rect 674 -103 675 -63
rect 633 -126 675 -103
rect -132 -317 -50 -285
rect 1182 -285 1203 4
rect 1243 -285 1264 685
rect 1182 -317 1264 -285
rect -132 -338 1264 -317
rect -132 -378 -18 -338
rect 1150 -378 1264 -338
rect -132 -399 1264 -378
<< via1 >>
rect -18 774 1150 778
rect -18 742 1150 774
rect -18 738 1150 742
rect -111 -285 -107 685
rect -107 -285 -75 685
rect -75 -285 -71 685
rect 282 499 322 503
rect 282 467 286 499
rect 286 467 318 499
rect 318 467 322 499
rect 282 463 322 467
rect 810 499 850 503
rect 810 467 814 499
rect 814 467 846 499
rect 846 467 850 499
rect 810 463 850 467
rect 194 386 234 395
rect 194 14 198 386
rect 198 14 230 386
rect 230 14 234 386
rect 194 5 234 14
rect 370 386 410 395
rect 370 14 374 386
rect 374 14 406 386
rect 406 14 410 386
rect 370 5 410 14
rect 546 386 586 395
rect 546 14 550 386
rect 550 14 582 386
rect 582 14 586 386
rect 546 5 586 14
rect 722 386 762 395
rect 722 14 726 386
rect 726 14 758 386
rect 758 14 762 386
rect 722 5 762 14
rect 898 386 938 395
rect 898 14 902 386
rect 902 14 934 386
rect 934 14 938 386
rect 898 5 938 14
rect 458 -67 498 -63
rect 458 -99 462 -67
rect 462 -99 494 -67
rect 494 -99 498 -67
rect 458 -103 498 -99
rect 634 -67 674 -63
rect 634 -99 638 -67
rect 638 -99 670 -67
rect 670 -99 674 -67
rect 634 -103 674 -99
rect 1203 -285 1207 685
rect 1207 -285 1239 685
rect 1239 -285 1243 685
rect -18 -342 1150 -338
rect -18 -374 1150 -342
rect -18 -378 1150 -374
<< metal2 >>
rect -132 778 1264 799
rect -132 738 -18 778
rect 1150 738 1264 778
rect -132 717 1264 738
rect -132 685 -50 717
rect -132 -285 -111 685
rect -71 -285 -50 685
rect 1182 685 1264 717
rect 185 627 194 667
rect 234 627 898 667
rect 938 627 947 667
rect 185 545 370 585
rect 410 545 722 585
rect 762 545 947 585
rect 185 463 282 503
rect 322 463 810 503
rect 850 463 947 503
rect 185 395 243 396
rect 185 5 194 395
rect 234 5 243 395
rect 185 4 243 5
rect 361 395 419 396
rect 361 5 370 395
rect 410 5 419 395
rect 361 4 419 5
rect 537 395 595 396
rect 537 5 546 395
rect 586 5 595 395
rect 537 4 595 5
rect 713 395 771 396
rect 713 5 722 395
rect 762 5 771 395
rect 713 4 771 5
rect 889 395 947 396
rect 889 5 898 395
rect 938 5 947 395
rect 889 4 947 5
rect 185 -103 458 -63
rect 498 -103 634 -63
rect 674 -103 947 -63
rect 185 -185 370 -145
rect 410 -185 722 -145
rect 762 -185 947 -145
rect 185 -267 546 -227
rect 586 -267 947 -227
rect -132 -317 -50 -285
rect 1182 -285 1203 685
rect 1243 -285 1264 685
rect 1182 -317 1264 -285
rect -132 -338 1264 -317
rect -132 -378 -18 -338
rect 1150 -378 1264 -338
rect -132 -399 1264 -378
<< via2 >>
rect 194 627 234 667
rect 898 627 938 667
rect 370 545 410 585
rect 722 545 762 585
rect 194 13 234 387
rect 370 13 410 387
rect 546 13 586 387
rect 722 13 762 387
rect 898 13 938 387
rect 370 -185 410 -145
rect 722 -185 762 -145
rect 546 -267 586 -227
<< metal3 >>
rect 194 667 234 676
rect 194 387 234 627
rect 898 667 938 676
rect 194 4 234 13
rect 370 585 410 594
rect 370 387 410 545
rect 722 585 762 594
rect 370 -145 410 13
rect 370 -194 410 -185
rect 546 387 586 396
rect 546 -227 586 13
rect 722 387 762 545
rect 722 -145 762 13
rect 898 387 938 627
rect 898 4 938 13
rect 722 -194 762 -185
rect 546 -276 586 -267
<< labels >>
rlabel metal2 185 627 947 667 0 DA
port 1 nsew
rlabel metal2 185 -267 947 -227 0 DB
port 2 nsew
rlabel metal2 185 463 947 503 0 GA
port 3 nsew
rlabel metal2 185 -103 947 -63 0 GB
port 4 nsew
rlabel metal2 185 545 947 585 0 S
port 5 nsew
rlabel metal2 -132 -399 1264 -317 0 B
port 6 nsew
<< properties >>
string FIXED_BBOX -132 -399 1264 799
string generated_by tests/cases/make_check_cases.tcl
<< end >>
