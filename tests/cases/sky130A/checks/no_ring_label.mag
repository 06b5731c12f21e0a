magic
tech sky130A
magscale 1 2
timestamp 1798174002
<< checkpaint >>
rect -1386 -1633 2392 2033
<< nmos >>
rect 58 0 158 400
rect 216 0 316 400
rect 374 0 474 400
rect 532 0 632 400
rect 690 0 790 400
rect 848 0 948 400
<< ndiff >>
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
<< ndiffc >>
rect 12 8 46 392
rect 170 8 204 392
rect 328 8 362 392
rect 486 8 520 392
rect 644 8 678 392
rect 802 8 836 392
rect 960 8 994 392
<< psubdiff >>
rect -126 754 1132 773
rect -126 720 -20 754
rect 1026 720 1132 754
rect -126 701 1132 720
rect -126 667 -54 701
rect -126 -267 -107 667
rect -73 -267 -54 667
rect 1060 667 1132 701
rect -126 -301 -54 -267
rect 1060 -267 1079 667
rect 1113 -267 1132 667
rect 1060 -301 1132 -267
rect -126 -320 1132 -301
rect -126 -354 -20 -320
rect 1026 -354 1132 -320
rect -126 -373 1132 -354
<< psubdiffcont >>
rect -20 720 1026 754
rect -107 -267 -73 667
rect 1079 -267 1113 667
rect -20 -354 1026 -320
<< poly >>
rect 58 492 158 508
rect 58 458 91 492
rect 125 458 158 492
rect 58 400 158 458
rect 216 492 316 508
rect 216 458 249 492
rect 283 458 316 492
rect 216 400 316 458
rect 690 492 790 508
rect 690 458 723 492
rect 757 458 790 492
rect 374 400 474 426
rect 532 400 632 426
rect 690 400 790 458
rect 848 492 948 508
rect 848 458 881 492
rect 915 458 948 492
rect 848 400 948 458
rect 58 -26 158 0
rect 216 -26 316 0
rect 374 -58 474 0
rect 374 -92 407 -58
rect 441 -92 474 -58
rect 374 -108 474 -92
rect 532 -58 632 0
rect 690 -26 790 0
rect 848 -26 948 0
rect 532 -92 565 -58
rect 599 -92 632 -58
rect 532 -108 632 -92
<< polycont >>
rect 91 458 125 492
rect 249 458 283 492
rect 723 458 757 492
rect 881 458 915 492
rect 407 -92 441 -58
rect 565 -92 599 -58
<< locali >>
rect -126 754 1132 773
rect -126 720 -20 754
rect 1026 720 1132 754
rect -126 701 1132 720
rect -126 667 -54 701
rect -126 -267 -107 667
rect -73 508 -54 667
rect 1060 667 1132 701
rect 1060 508 1079 667
rect -73 492 125 508
rect -73 458 91 492
rect -73 442 125 458
rect 249 492 283 508
rect 249 442 283 458
rect 723 492 757 508
rect 723 442 757 458
rect 881 492 1079 508
rect 915 458 1079 492
rect 881 442 1079 458
rect -73 408 -54 442
rect 1060 408 1079 442
rect -73 392 46 408
rect -73 8 12 392
rect -73 -8 46 8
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
rect 960 392 1079 408
rect 994 8 1079 392
rect 960 -8 1079 8
rect -73 -267 -54 -8
rect 407 -58 441 -42
rect 407 -108 441 -92
rect 565 -58 599 -42
rect 565 -108 599 -92
rect -126 -301 -54 -267
rect 1060 -267 1079 -8
rect 1113 -267 1132 667
rect 1060 -301 1132 -267
rect -126 -320 1132 -301
rect -126 -354 -20 -320
rect 1026 -354 1132 -320
rect -126 -373 1132 -354
<< viali >>
rect -20 720 1026 754
rect -107 -267 -73 667
rect 249 458 283 492
rect 723 458 757 492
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
rect 407 -92 441 -58
rect 565 -92 599 -58
rect 1079 -267 1113 667
rect -20 -354 1026 -320
<< metal1 >>
rect -126 754 1132 773
rect -126 720 -20 754
rect 1026 720 1132 754
rect -126 701 1132 720
rect -126 667 -54 701
rect -126 -267 -107 667
rect -73 -267 -54 667
rect 1060 667 1132 701
rect 155 609 161 661
rect 213 609 793 661
rect 845 609 851 661
rect 155 529 319 581
rect 371 529 635 581
rect 687 529 851 581
rect 155 492 851 501
rect 155 458 249 492
rect 283 458 723 492
rect 757 458 851 492
rect 155 449 851 458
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
rect 155 -58 851 -49
rect 155 -92 407 -58
rect 441 -92 565 -58
rect 599 -92 851 -58
rect 155 -101 851 -92
rect 155 -181 319 -129
rect 371 -181 635 -129
rect 687 -181 851 -129
rect 155 -261 477 -209
rect 529 -261 851 -209
rect -126 -301 -54 -267
rect 1060 -267 1079 667
rect 1113 -267 1132 667
rect 1060 -301 1132 -267
rect -126 -320 1132 -301
rect -126 -354 -20 -320
rect 1026 -354 1132 -320
rect -126 -373 1132 -354
<< via1 >>
rect 161 609 213 661
rect 793 609 845 661
rect 319 529 371 581
rect 635 529 687 581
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
rect 319 -181 371 -129
rect 635 -181 687 -129
rect 477 -261 529 -209
<< metal2 >>
rect 161 661 213 667
rect 161 402 213 609
rect 793 661 845 667
rect 161 -8 213 -2
rect 319 581 371 587
rect 319 402 371 529
rect 635 581 687 587
rect 319 -129 371 -2
rect 319 -187 371 -181
rect 477 402 529 408
rect 477 -209 529 -2
rect 635 402 687 529
rect 635 -129 687 -2
rect 793 402 845 609
rect 793 -8 845 -2
rect 635 -187 687 -181
rect 477 -267 529 -261
<< labels >>
rlabel metal1 155 609 851 661 0 DA
port 1 nsew
rlabel metal1 155 -261 851 -209 0 DB
port 2 nsew
rlabel metal1 155 449 851 501 0 GA
port 3 nsew
rlabel metal1 155 -101 851 -49 0 GB
port 4 nsew
rlabel metal1 155 529 851 581 0 S
port 5 nsew
port 6 nsew
<< properties >>
string FIXED_BBOX -126 -373 1132 773
string generated_by tests/cases/make_check_cases.tcl
<< end >>
