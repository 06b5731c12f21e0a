magic
tech sky130A
magscale 1 2
timestamp 1798174002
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
<< labels >>
port 1 nsew
port 2 nsew
port 3 nsew
port 4 nsew
port 5 nsew
rlabel metal1 -126 -373 1132 -301 0 B
port 6 nsew
<< properties >>
string FIXED_BBOX -126 -373 1132 773
string generated_by tests/cases/make_check_cases.tcl
<< end >>
