magic
tech ihp-sg13g2
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -2048 -1650 3488 2834
rect -2000 -2044 3440 -1650
<< nwell >>
rect -48 350 1488 834
<< nmos >>
rect 131 140 157 288
rect 323 140 349 288
rect 611 140 637 288
rect 803 140 829 288
rect 1091 140 1117 288
rect 1283 140 1309 288
<< pmos >>
rect 131 420 157 644
rect 323 420 349 644
rect 611 420 637 644
rect 803 420 829 644
rect 1091 420 1117 644
rect 1283 420 1309 644
<< ndiff >>
rect 21 256 131 288
rect 21 224 35 256
rect 67 224 131 256
rect 21 140 131 224
rect 157 188 323 288
rect 157 156 224 188
rect 256 156 323 188
rect 157 140 323 156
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
rect 829 256 939 288
rect 829 224 893 256
rect 925 224 939 256
rect 829 140 939 224
rect 981 188 1091 288
rect 981 156 995 188
rect 1027 156 1091 188
rect 981 140 1091 156
rect 1117 256 1283 288
rect 1117 224 1184 256
rect 1216 224 1283 256
rect 1117 188 1283 224
rect 1117 156 1184 188
rect 1216 156 1283 188
rect 1117 140 1283 156
rect 1309 256 1419 288
rect 1309 224 1373 256
rect 1405 224 1419 256
rect 1309 188 1419 224
rect 1309 156 1373 188
rect 1405 156 1419 188
rect 1309 140 1419 156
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
rect 157 420 323 564
rect 349 596 611 644
rect 349 564 416 596
rect 448 564 611 596
rect 349 528 611 564
rect 349 496 416 528
rect 448 496 611 528
rect 349 420 611 496
rect 637 528 803 644
rect 637 496 704 528
rect 736 496 803 528
rect 637 420 803 496
rect 829 596 1091 644
rect 829 564 896 596
rect 928 564 1091 596
rect 829 528 1091 564
rect 829 496 896 528
rect 928 496 1091 528
rect 829 420 1091 496
rect 1117 596 1283 644
rect 1117 564 1184 596
rect 1216 564 1283 596
rect 1117 420 1283 564
rect 1309 596 1419 644
rect 1309 564 1373 596
rect 1405 564 1419 596
rect 1309 528 1419 564
rect 1309 496 1373 528
rect 1405 496 1419 528
rect 1309 420 1419 496
<< ndiffc >>
rect 35 224 67 256
rect 224 156 256 188
rect 413 224 445 256
rect 413 156 445 188
rect 515 224 547 256
rect 515 156 547 188
rect 704 224 736 256
rect 893 224 925 256
rect 995 156 1027 188
rect 1184 224 1216 256
rect 1184 156 1216 188
rect 1373 224 1405 256
rect 1373 156 1405 188
<< pdiffc >>
rect 35 564 67 596
rect 35 496 67 528
rect 224 564 256 596
rect 416 564 448 596
rect 416 496 448 528
rect 704 496 736 528
rect 896 564 928 596
rect 896 496 928 528
rect 1184 564 1216 596
rect 1373 564 1405 596
rect 1373 496 1405 528
<< psubdiff >>
rect 0 16 1440 30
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
rect 1312 -16 1376 16
rect 1408 -16 1440 16
rect 0 -30 1440 -16
<< nsubdiff >>
rect 0 772 1440 786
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
rect 1312 740 1376 772
rect 1408 740 1440 772
rect 0 726 1440 740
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
rect 1376 -16 1408 16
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
rect 1376 740 1408 772
<< poly >>
rect 131 644 157 680
rect 323 644 349 680
rect 611 644 637 680
rect 803 644 829 680
rect 1091 644 1117 680
rect 1283 644 1309 680
rect 131 406 157 420
rect 114 392 174 406
rect 114 360 128 392
rect 160 360 174 392
rect 114 346 174 360
rect 210 392 270 406
rect 210 360 224 392
rect 256 389 270 392
rect 323 389 349 420
rect 256 363 349 389
rect 256 360 270 363
rect 210 346 270 360
rect 131 288 157 346
rect 323 288 349 363
rect 402 392 462 406
rect 402 360 416 392
rect 448 389 462 392
rect 611 389 637 420
rect 448 363 637 389
rect 448 360 462 363
rect 402 346 462 360
rect 611 288 637 363
rect 803 389 829 420
rect 882 392 942 406
rect 882 389 896 392
rect 803 363 896 389
rect 803 288 829 363
rect 882 360 896 363
rect 928 360 942 392
rect 882 346 942 360
rect 1091 389 1117 420
rect 1283 406 1309 420
rect 1170 392 1230 406
rect 1170 389 1184 392
rect 1091 363 1184 389
rect 1091 288 1117 363
rect 1170 360 1184 363
rect 1216 360 1230 392
rect 1170 346 1230 360
rect 1266 392 1326 406
rect 1266 360 1280 392
rect 1312 360 1326 392
rect 1266 346 1326 360
rect 1283 288 1309 346
rect 131 104 157 140
rect 323 104 349 140
rect 611 104 637 140
rect 803 104 829 140
rect 1091 104 1117 140
rect 1283 104 1309 140
<< polycont >>
rect 128 360 160 392
rect 224 360 256 392
rect 416 360 448 392
rect 896 360 928 392
rect 1184 360 1216 392
rect 1280 360 1312 392
<< metal1 >>
rect 0 772 1440 800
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
rect 1312 740 1376 772
rect 1408 740 1440 772
rect 0 712 1440 740
rect 224 596 256 712
rect 320 632 1024 664
rect 25 564 35 596
rect 67 564 77 596
rect 214 564 224 596
rect 256 564 266 596
rect 32 528 64 564
rect 320 528 352 632
rect 406 564 416 596
rect 448 564 458 596
rect 608 564 896 596
rect 928 564 938 596
rect 416 528 448 564
rect 25 496 35 528
rect 67 496 352 528
rect 406 496 416 528
rect 448 496 544 528
rect 32 256 64 496
rect 128 428 352 460
rect 128 392 160 428
rect 320 392 352 428
rect 118 360 128 392
rect 160 360 170 392
rect 214 360 224 392
rect 256 360 266 392
rect 320 360 416 392
rect 448 360 458 392
rect 25 224 35 256
rect 67 224 77 256
rect 128 188 160 360
rect 224 324 256 360
rect 512 324 544 496
rect 224 224 352 324
rect 416 292 544 324
rect 416 256 448 292
rect 608 256 640 564
rect 896 528 928 564
rect 694 496 704 528
rect 736 496 746 528
rect 886 496 896 528
rect 928 496 938 528
rect 704 324 736 496
rect 992 460 1024 632
rect 1088 596 1120 712
rect 1280 596 1408 664
rect 1088 564 1184 596
rect 1216 564 1226 596
rect 1280 564 1373 596
rect 1405 564 1415 596
rect 1376 528 1408 564
rect 896 428 1024 460
rect 1088 428 1216 528
rect 1363 496 1373 528
rect 1405 496 1415 528
rect 896 392 928 428
rect 1184 392 1216 428
rect 886 360 896 392
rect 928 360 938 392
rect 1174 360 1184 392
rect 1216 360 1226 392
rect 1270 360 1280 392
rect 1312 360 1322 392
rect 1280 324 1312 360
rect 704 292 1312 324
rect 704 256 736 292
rect 1376 256 1408 496
rect 403 224 413 256
rect 445 224 455 256
rect 505 224 515 256
rect 547 224 640 256
rect 694 224 704 256
rect 736 224 746 256
rect 883 224 893 256
rect 925 224 1120 256
rect 1174 224 1184 256
rect 1216 224 1226 256
rect 1363 224 1373 256
rect 1405 224 1415 256
rect 416 188 448 224
rect 512 188 544 224
rect 608 188 640 224
rect 32 88 160 188
rect 214 156 224 188
rect 256 156 266 188
rect 403 156 413 188
rect 445 156 455 188
rect 505 156 515 188
rect 547 156 557 188
rect 608 156 995 188
rect 1027 156 1037 188
rect 224 44 256 156
rect 416 120 448 156
rect 1088 120 1120 224
rect 1184 188 1216 224
rect 1376 188 1408 224
rect 1174 156 1184 188
rect 1216 156 1226 188
rect 1363 156 1373 188
rect 1405 156 1415 188
rect 416 88 1120 120
rect 1184 44 1216 156
rect 0 16 1440 44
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
rect 1312 -16 1376 16
rect 1408 -16 1440 16
rect 0 -44 1440 -16
<< labels >>
rlabel metal1 224 224 352 324 0 A0
port 1 nsew signal input
rlabel metal1 1088 428 1216 528 0 A1
port 2 nsew signal input
rlabel metal1 32 88 160 188 0 S
port 3 nsew signal input
rlabel metal1 1280 564 1408 664 0 X
port 4 nsew signal output
rlabel metal1 0 712 1440 800 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 1440 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string MASKHINTS_PSD -14 -36 1454 36 -14 352 1454 720
string FIXED_BBOX 0 0 1440 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
