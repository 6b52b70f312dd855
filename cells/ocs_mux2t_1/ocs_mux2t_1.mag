magic
tech ihp-sg13g2
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -2048 -1650 3296 2834
rect -2000 -2044 3248 -1650
<< nwell >>
rect -48 350 1296 834
<< nmos >>
rect 131 140 157 288
rect 323 140 349 288
rect 515 104 541 252
rect 707 104 733 252
rect 899 140 925 288
rect 1091 140 1117 288
<< pmos >>
rect 131 420 157 644
rect 323 420 349 644
rect 515 436 541 660
rect 707 436 733 660
rect 899 420 925 644
rect 1091 420 1117 644
<< ndiff >>
rect 21 256 131 288
rect 21 224 35 256
rect 67 224 131 256
rect 21 188 131 224
rect 21 156 35 188
rect 67 156 131 188
rect 21 140 131 156
rect 157 188 323 288
rect 157 156 224 188
rect 256 156 323 188
rect 157 140 323 156
rect 349 256 462 288
rect 349 224 416 256
rect 448 252 462 256
rect 786 256 899 288
rect 786 252 800 256
rect 448 224 515 252
rect 349 140 515 224
rect 402 104 515 140
rect 541 188 707 252
rect 541 156 608 188
rect 640 156 707 188
rect 541 104 707 156
rect 733 224 800 252
rect 832 224 899 256
rect 733 140 899 224
rect 925 188 1091 288
rect 925 156 992 188
rect 1024 156 1091 188
rect 925 140 1091 156
rect 1117 256 1227 288
rect 1117 224 1181 256
rect 1213 224 1227 256
rect 1117 188 1227 224
rect 1117 156 1181 188
rect 1213 156 1227 188
rect 1117 140 1227 156
rect 733 104 846 140
<< pdiff >>
rect 402 644 515 660
rect 21 596 131 644
rect 21 564 35 596
rect 67 564 131 596
rect 21 528 131 564
rect 21 496 35 528
rect 67 496 131 528
rect 21 420 131 496
rect 157 596 323 644
rect 157 564 224 596
rect 256 564 323 596
rect 157 420 323 564
rect 349 528 515 644
rect 349 496 416 528
rect 448 496 515 528
rect 349 436 515 496
rect 541 596 707 660
rect 541 564 608 596
rect 640 564 707 596
rect 541 528 707 564
rect 541 496 608 528
rect 640 496 707 528
rect 541 436 707 496
rect 733 644 846 660
rect 733 596 899 644
rect 733 564 800 596
rect 832 564 899 596
rect 733 528 899 564
rect 733 496 800 528
rect 832 496 899 528
rect 733 436 899 496
rect 349 420 462 436
rect 786 420 899 436
rect 925 596 1091 644
rect 925 564 992 596
rect 1024 564 1091 596
rect 925 420 1091 564
rect 1117 596 1227 644
rect 1117 564 1181 596
rect 1213 564 1227 596
rect 1117 528 1227 564
rect 1117 496 1181 528
rect 1213 496 1227 528
rect 1117 420 1227 496
<< ndiffc >>
rect 35 224 67 256
rect 35 156 67 188
rect 224 156 256 188
rect 416 224 448 256
rect 608 156 640 188
rect 800 224 832 256
rect 992 156 1024 188
rect 1181 224 1213 256
rect 1181 156 1213 188
<< pdiffc >>
rect 35 564 67 596
rect 35 496 67 528
rect 224 564 256 596
rect 416 496 448 528
rect 608 564 640 596
rect 608 496 640 528
rect 800 564 832 596
rect 800 496 832 528
rect 992 564 1024 596
rect 1181 564 1213 596
rect 1181 496 1213 528
<< psubdiff >>
rect 0 16 1248 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -30 1248 -16
<< nsubdiff >>
rect 0 772 1248 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1248 772
rect 0 726 1248 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
<< poly >>
rect 131 644 157 680
rect 323 644 349 680
rect 515 660 541 696
rect 707 660 733 696
rect 899 644 925 680
rect 1091 644 1117 680
rect 131 406 157 420
rect 323 406 349 420
rect 114 392 174 406
rect 114 360 128 392
rect 160 360 174 392
rect 114 346 174 360
rect 306 392 366 406
rect 306 360 320 392
rect 352 360 366 392
rect 515 389 541 436
rect 707 422 733 436
rect 690 408 750 422
rect 515 363 637 389
rect 306 346 366 360
rect 131 288 157 346
rect 323 288 349 346
rect 498 312 558 326
rect 498 280 512 312
rect 544 280 558 312
rect 611 321 637 363
rect 690 376 704 408
rect 736 376 750 408
rect 690 362 750 376
rect 899 389 925 420
rect 1091 406 1117 420
rect 978 392 1038 406
rect 978 389 992 392
rect 899 363 992 389
rect 690 321 750 326
rect 611 312 750 321
rect 611 295 704 312
rect 498 266 558 280
rect 690 280 704 295
rect 736 280 750 312
rect 899 288 925 363
rect 978 360 992 363
rect 1024 360 1038 392
rect 978 346 1038 360
rect 1074 392 1134 406
rect 1074 360 1088 392
rect 1120 360 1134 392
rect 1074 346 1134 360
rect 1091 288 1117 346
rect 690 266 750 280
rect 515 252 541 266
rect 707 252 733 266
rect 131 104 157 140
rect 323 104 349 140
rect 899 104 925 140
rect 1091 104 1117 140
rect 515 68 541 104
rect 707 68 733 104
<< polycont >>
rect 128 360 160 392
rect 320 360 352 392
rect 512 280 544 312
rect 704 376 736 408
rect 704 280 736 312
rect 992 360 1024 392
rect 1088 360 1120 392
<< metal1 >>
rect 0 772 1248 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1248 772
rect 0 712 1248 740
rect 224 596 256 712
rect 704 632 928 664
rect 25 564 35 596
rect 67 564 77 596
rect 214 564 224 596
rect 256 564 266 596
rect 320 564 608 596
rect 640 564 650 596
rect 32 528 64 564
rect 320 528 352 564
rect 608 528 640 564
rect 25 496 35 528
rect 67 496 77 528
rect 128 496 352 528
rect 406 496 416 528
rect 448 496 458 528
rect 598 496 608 528
rect 640 496 650 528
rect 32 256 64 496
rect 128 392 160 496
rect 224 392 352 460
rect 118 360 128 392
rect 160 360 170 392
rect 224 360 320 392
rect 352 360 362 392
rect 128 324 160 360
rect 128 292 256 324
rect 224 256 256 292
rect 416 256 448 496
rect 704 460 736 632
rect 790 564 800 596
rect 832 564 842 596
rect 800 528 832 564
rect 896 528 928 632
rect 992 596 1024 712
rect 982 564 992 596
rect 1024 564 1034 596
rect 1171 564 1181 596
rect 1213 564 1223 596
rect 1184 528 1216 564
rect 790 496 800 528
rect 832 496 842 528
rect 896 496 1181 528
rect 1213 496 1223 528
rect 694 408 746 460
rect 694 392 704 408
rect 512 376 704 392
rect 736 376 746 408
rect 512 360 736 376
rect 512 312 544 360
rect 704 312 736 324
rect 502 280 512 312
rect 544 280 554 312
rect 694 280 704 312
rect 736 280 746 312
rect 25 224 35 256
rect 67 224 160 256
rect 224 224 352 256
rect 406 224 416 256
rect 448 224 458 256
rect 694 224 746 280
rect 800 256 832 496
rect 896 392 1024 460
rect 896 360 992 392
rect 1024 360 1034 392
rect 1078 360 1088 392
rect 1120 360 1130 392
rect 1088 324 1120 360
rect 992 292 1120 324
rect 992 256 1024 292
rect 1184 256 1216 496
rect 790 224 800 256
rect 832 224 842 256
rect 896 224 1024 256
rect 1171 224 1181 256
rect 1213 224 1223 256
rect 32 188 160 224
rect 320 188 352 224
rect 704 188 736 224
rect 896 188 928 224
rect 1184 188 1216 224
rect 25 156 35 188
rect 67 156 160 188
rect 214 156 224 188
rect 256 156 266 188
rect 320 156 608 188
rect 640 156 650 188
rect 704 156 928 188
rect 982 156 992 188
rect 1024 156 1034 188
rect 1171 156 1181 188
rect 1213 156 1223 188
rect 224 44 256 156
rect 704 88 832 156
rect 992 44 1024 156
rect 0 16 1248 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -44 1248 -16
<< labels >>
rlabel metal1 224 360 352 460 0 A0
port 1 nsew signal input
rlabel metal1 896 360 1024 460 0 A1
port 2 nsew signal input
rlabel metal1 704 88 832 188 0 S
port 3 nsew signal input
rlabel metal1 32 156 160 256 0 X
port 4 nsew signal output
rlabel metal1 0 712 1248 800 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 1248 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD -14 -36 1262 36 -14 352 1262 720
string FIXED_BBOX 0 0 1248 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
