magic
tech ihp-sg13g2
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -2048 -1650 3392 2834
rect -2000 -2044 3344 -1650
<< nwell >>
rect -48 350 1392 834
<< nmos >>
rect 131 140 157 288
rect 323 140 349 288
rect 611 140 637 288
rect 803 140 829 288
rect 995 140 1021 288
rect 1187 140 1213 288
<< pmos >>
rect 131 420 157 644
rect 323 420 349 644
rect 611 420 637 644
rect 803 420 829 644
rect 995 420 1021 644
rect 1187 420 1213 644
<< ndiff >>
rect 21 256 131 288
rect 21 224 35 256
rect 67 224 131 256
rect 21 188 131 224
rect 21 156 35 188
rect 67 156 131 188
rect 21 140 131 156
rect 157 140 323 288
rect 349 256 459 288
rect 349 224 413 256
rect 445 224 459 256
rect 349 188 459 224
rect 349 156 413 188
rect 445 156 459 188
rect 349 140 459 156
rect 501 256 611 288
rect 501 224 515 256
rect 547 224 611 256
rect 501 188 611 224
rect 501 156 515 188
rect 547 156 611 188
rect 501 140 611 156
rect 637 256 803 288
rect 637 224 704 256
rect 736 224 803 256
rect 637 140 803 224
rect 829 256 995 288
rect 829 224 896 256
rect 928 224 995 256
rect 829 188 995 224
rect 829 156 896 188
rect 928 156 995 188
rect 829 140 995 156
rect 1021 256 1187 288
rect 1021 224 1088 256
rect 1120 224 1187 256
rect 1021 188 1187 224
rect 1021 156 1088 188
rect 1120 156 1187 188
rect 1021 140 1187 156
rect 1213 256 1323 288
rect 1213 224 1277 256
rect 1309 224 1323 256
rect 1213 188 1323 224
rect 1213 156 1277 188
rect 1309 156 1323 188
rect 1213 140 1323 156
<< pdiff >>
rect 21 596 131 644
rect 21 564 35 596
rect 67 564 131 596
rect 21 420 131 564
rect 157 596 323 644
rect 157 564 224 596
rect 256 564 323 596
rect 157 528 323 564
rect 157 496 224 528
rect 256 496 323 528
rect 157 420 323 496
rect 349 596 611 644
rect 349 564 416 596
rect 448 564 611 596
rect 349 528 611 564
rect 349 496 416 528
rect 448 496 611 528
rect 349 420 611 496
rect 637 420 803 644
rect 829 596 995 644
rect 829 564 896 596
rect 928 564 995 596
rect 829 528 995 564
rect 829 496 896 528
rect 928 496 995 528
rect 829 420 995 496
rect 1021 596 1187 644
rect 1021 564 1088 596
rect 1120 564 1187 596
rect 1021 528 1187 564
rect 1021 496 1088 528
rect 1120 496 1187 528
rect 1021 420 1187 496
rect 1213 596 1323 644
rect 1213 564 1277 596
rect 1309 564 1323 596
rect 1213 528 1323 564
rect 1213 496 1277 528
rect 1309 496 1323 528
rect 1213 420 1323 496
<< ndiffc >>
rect 35 224 67 256
rect 35 156 67 188
rect 413 224 445 256
rect 413 156 445 188
rect 515 224 547 256
rect 515 156 547 188
rect 704 224 736 256
rect 896 224 928 256
rect 896 156 928 188
rect 1088 224 1120 256
rect 1088 156 1120 188
rect 1277 224 1309 256
rect 1277 156 1309 188
<< pdiffc >>
rect 35 564 67 596
rect 224 564 256 596
rect 224 496 256 528
rect 416 564 448 596
rect 416 496 448 528
rect 896 564 928 596
rect 896 496 928 528
rect 1088 564 1120 596
rect 1088 496 1120 528
rect 1277 564 1309 596
rect 1277 496 1309 528
<< psubdiff >>
rect 0 16 1344 30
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
rect 1216 -16 1280 16
rect 1312 -16 1344 16
rect 0 -30 1344 -16
<< nsubdiff >>
rect 0 772 1344 786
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
rect 1216 740 1280 772
rect 1312 740 1344 772
rect 0 726 1344 740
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
rect 1280 -16 1312 16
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
rect 1280 740 1312 772
<< poly >>
rect 131 644 157 680
rect 323 644 349 680
rect 611 644 637 680
rect 803 644 829 680
rect 995 644 1021 680
rect 1187 644 1213 680
rect 131 406 157 420
rect 323 406 349 420
rect 114 392 174 406
rect 114 360 128 392
rect 160 360 174 392
rect 114 346 174 360
rect 306 392 366 406
rect 306 360 320 392
rect 352 360 366 392
rect 306 346 366 360
rect 131 288 157 346
rect 323 288 349 346
rect 611 288 637 420
rect 690 392 750 406
rect 690 360 704 392
rect 736 389 750 392
rect 803 389 829 420
rect 995 406 1021 420
rect 1187 406 1213 420
rect 736 363 829 389
rect 736 360 750 363
rect 690 346 750 360
rect 803 288 829 363
rect 978 392 1038 406
rect 978 360 992 392
rect 1024 360 1038 392
rect 978 346 1038 360
rect 1170 392 1230 406
rect 1170 360 1184 392
rect 1216 360 1230 392
rect 1170 346 1230 360
rect 995 288 1021 346
rect 1187 288 1213 346
rect 131 104 157 140
rect 323 117 349 140
rect 611 117 637 140
rect 323 91 637 117
rect 803 104 829 140
rect 995 104 1021 140
rect 1187 104 1213 140
<< polycont >>
rect 128 360 160 392
rect 320 360 352 392
rect 704 360 736 392
rect 992 360 1024 392
rect 1184 360 1216 392
<< metal1 >>
rect 0 772 1344 800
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
rect 1216 740 1280 772
rect 1312 740 1344 772
rect 0 712 1344 740
rect 32 596 64 712
rect 608 596 640 712
rect 1088 596 1120 712
rect 25 564 35 596
rect 67 564 77 596
rect 214 564 224 596
rect 256 564 266 596
rect 406 564 416 596
rect 448 564 458 596
rect 512 564 640 596
rect 886 564 896 596
rect 928 564 938 596
rect 1078 564 1088 596
rect 1120 564 1130 596
rect 1267 564 1277 596
rect 1309 564 1319 596
rect 224 528 256 564
rect 416 528 448 564
rect 512 528 544 564
rect 896 528 928 564
rect 1088 528 1120 564
rect 1280 528 1312 564
rect 32 496 224 528
rect 256 496 266 528
rect 406 496 416 528
rect 448 496 544 528
rect 32 324 64 496
rect 704 460 832 528
rect 886 496 896 528
rect 928 496 1024 528
rect 1078 496 1088 528
rect 1120 496 1130 528
rect 1184 496 1277 528
rect 1309 496 1319 528
rect 224 428 832 460
rect 896 460 1024 496
rect 896 428 1120 460
rect 1184 428 1312 496
rect 224 392 256 428
rect 704 392 736 428
rect 896 392 928 428
rect 1088 392 1120 428
rect 118 360 128 392
rect 160 360 256 392
rect 310 360 320 392
rect 352 360 362 392
rect 694 360 704 392
rect 736 360 746 392
rect 800 360 928 392
rect 982 360 992 392
rect 1024 360 1034 392
rect 1088 360 1184 392
rect 1216 360 1226 392
rect 32 292 160 324
rect 25 224 35 256
rect 67 224 77 256
rect 32 188 64 224
rect 25 156 35 188
rect 67 156 77 188
rect 32 44 64 156
rect 128 120 160 292
rect 320 256 352 360
rect 800 324 832 360
rect 704 292 832 324
rect 704 256 736 292
rect 224 156 352 256
rect 403 224 413 256
rect 445 224 455 256
rect 505 224 515 256
rect 547 224 640 256
rect 694 224 704 256
rect 736 224 746 256
rect 886 224 896 256
rect 928 224 938 256
rect 416 188 448 224
rect 512 188 544 224
rect 608 188 640 224
rect 896 188 928 224
rect 403 156 413 188
rect 445 156 455 188
rect 505 156 515 188
rect 547 156 557 188
rect 608 156 896 188
rect 928 156 938 188
rect 416 120 448 156
rect 992 120 1024 360
rect 1280 256 1312 428
rect 1078 224 1088 256
rect 1120 224 1130 256
rect 1267 224 1277 256
rect 1309 224 1319 256
rect 1088 188 1120 224
rect 1280 188 1312 224
rect 1078 156 1088 188
rect 1120 156 1216 188
rect 1267 156 1277 188
rect 1309 156 1319 188
rect 128 88 1024 120
rect 1184 44 1216 156
rect 0 16 1344 44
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
rect 1216 -16 1280 16
rect 1312 -16 1344 16
rect 0 -44 1344 -16
<< labels >>
rlabel metal1 224 156 352 256 0 A
port 1 nsew signal input
rlabel metal1 704 428 832 528 0 B
port 2 nsew signal input
rlabel metal1 1184 428 1312 528 0 X
port 3 nsew signal output
rlabel metal1 896 428 1024 528 0 XN
port 4 nsew signal output
rlabel metal1 0 712 1344 800 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 1344 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD -14 -36 1358 36 -14 352 1358 720
string FIXED_BBOX 0 0 1344 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
