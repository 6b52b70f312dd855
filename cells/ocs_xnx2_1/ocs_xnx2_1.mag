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
rect 515 140 541 288
rect 707 140 733 288
rect 995 140 1021 288
rect 1187 140 1213 288
<< pmos >>
rect 131 420 157 644
rect 323 420 349 644
rect 515 420 541 644
rect 707 420 733 644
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
rect 157 256 323 288
rect 157 224 224 256
rect 256 224 323 256
rect 157 188 323 224
rect 157 156 224 188
rect 256 156 323 188
rect 157 140 323 156
rect 349 256 515 288
rect 349 224 416 256
rect 448 224 515 256
rect 349 188 515 224
rect 349 156 416 188
rect 448 156 515 188
rect 349 140 515 156
rect 541 256 707 288
rect 541 224 608 256
rect 640 224 707 256
rect 541 140 707 224
rect 733 188 843 288
rect 733 156 797 188
rect 829 156 843 188
rect 733 140 843 156
rect 885 256 995 288
rect 885 224 899 256
rect 931 224 995 256
rect 885 188 995 224
rect 885 156 899 188
rect 931 156 995 188
rect 885 140 995 156
rect 1021 140 1187 288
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
rect 21 528 131 564
rect 21 496 35 528
rect 67 496 131 528
rect 21 420 131 496
rect 157 596 323 644
rect 157 564 224 596
rect 256 564 323 596
rect 157 528 323 564
rect 157 496 224 528
rect 256 496 323 528
rect 157 420 323 496
rect 349 596 515 644
rect 349 564 416 596
rect 448 564 515 596
rect 349 528 515 564
rect 349 496 416 528
rect 448 496 515 528
rect 349 420 515 496
rect 541 420 707 644
rect 733 596 995 644
rect 733 564 800 596
rect 832 564 995 596
rect 733 528 995 564
rect 733 496 800 528
rect 832 496 995 528
rect 733 420 995 496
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
rect 1213 420 1323 564
<< ndiffc >>
rect 35 224 67 256
rect 35 156 67 188
rect 224 224 256 256
rect 224 156 256 188
rect 416 224 448 256
rect 416 156 448 188
rect 608 224 640 256
rect 797 156 829 188
rect 899 224 931 256
rect 899 156 931 188
rect 1277 224 1309 256
rect 1277 156 1309 188
<< pdiffc >>
rect 35 564 67 596
rect 35 496 67 528
rect 224 564 256 596
rect 224 496 256 528
rect 416 564 448 596
rect 416 496 448 528
rect 800 564 832 596
rect 800 496 832 528
rect 1088 564 1120 596
rect 1088 496 1120 528
rect 1277 564 1309 596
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
rect 515 644 541 680
rect 707 644 733 680
rect 995 644 1021 680
rect 1187 644 1213 680
rect 131 406 157 420
rect 323 406 349 420
rect 515 406 541 420
rect 114 392 174 406
rect 114 360 128 392
rect 160 360 174 392
rect 114 346 174 360
rect 306 392 366 406
rect 306 360 320 392
rect 352 360 366 392
rect 306 346 366 360
rect 498 392 558 406
rect 498 360 512 392
rect 544 360 558 392
rect 498 346 558 360
rect 707 389 733 420
rect 786 392 846 406
rect 786 389 800 392
rect 707 363 800 389
rect 131 288 157 346
rect 323 288 349 346
rect 515 288 541 346
rect 707 288 733 363
rect 786 360 800 363
rect 832 389 846 392
rect 995 389 1021 420
rect 1187 406 1213 420
rect 832 363 1021 389
rect 832 360 846 363
rect 786 346 846 360
rect 995 288 1021 363
rect 1170 392 1230 406
rect 1170 360 1184 392
rect 1216 360 1230 392
rect 1170 346 1230 360
rect 1187 288 1213 346
rect 131 104 157 140
rect 323 104 349 140
rect 515 104 541 140
rect 707 104 733 140
rect 995 104 1021 140
rect 1187 104 1213 140
<< polycont >>
rect 128 360 160 392
rect 320 360 352 392
rect 512 360 544 392
rect 800 360 832 392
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
rect 224 596 256 712
rect 800 596 832 712
rect 1280 596 1312 712
rect 25 564 35 596
rect 67 564 77 596
rect 214 564 224 596
rect 256 564 266 596
rect 406 564 416 596
rect 448 564 458 596
rect 790 564 800 596
rect 832 564 842 596
rect 1078 564 1088 596
rect 1120 564 1130 596
rect 1267 564 1277 596
rect 1309 564 1319 596
rect 32 528 64 564
rect 224 528 256 564
rect 416 528 448 564
rect 800 528 832 564
rect 1088 528 1120 564
rect 25 496 35 528
rect 67 496 160 528
rect 214 496 224 528
rect 256 496 266 528
rect 320 496 416 528
rect 448 496 458 528
rect 790 496 800 528
rect 832 496 842 528
rect 1078 496 1088 528
rect 1120 496 1312 528
rect 32 428 160 496
rect 320 460 448 496
rect 224 428 448 460
rect 32 256 64 428
rect 224 392 256 428
rect 118 360 128 392
rect 160 360 256 392
rect 310 360 320 392
rect 352 360 362 392
rect 25 224 35 256
rect 67 224 77 256
rect 214 224 224 256
rect 256 224 266 256
rect 32 188 64 224
rect 224 188 256 224
rect 25 156 35 188
rect 67 156 77 188
rect 214 156 224 188
rect 256 156 266 188
rect 224 44 256 156
rect 320 120 352 360
rect 416 324 448 428
rect 512 428 928 460
rect 512 392 640 428
rect 896 392 928 428
rect 502 360 512 392
rect 544 360 640 392
rect 790 360 800 392
rect 832 360 842 392
rect 896 360 1184 392
rect 1216 360 1226 392
rect 800 324 832 360
rect 1280 324 1312 496
rect 416 292 544 324
rect 512 256 544 292
rect 406 224 416 256
rect 448 224 458 256
rect 512 224 608 256
rect 640 224 650 256
rect 704 224 832 324
rect 992 292 1312 324
rect 992 256 1024 292
rect 889 224 899 256
rect 931 224 1024 256
rect 1267 224 1277 256
rect 1309 224 1319 256
rect 416 188 448 224
rect 896 188 928 224
rect 1280 188 1312 224
rect 406 156 416 188
rect 448 156 797 188
rect 829 156 839 188
rect 889 156 899 188
rect 931 156 941 188
rect 1267 156 1277 188
rect 1309 156 1319 188
rect 896 120 928 156
rect 320 88 928 120
rect 1280 44 1312 156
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
rlabel metal1 704 224 832 324 0 A
port 1 nsew signal input
rlabel metal1 512 360 640 460 0 B
port 2 nsew signal input
rlabel metal1 32 428 160 528 0 X
port 3 nsew signal output
rlabel metal1 320 428 448 528 0 XN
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
